# VL2 switch and words with many 1s

At ss_cold and fs_cold the first write bench failed every word with several 1s (122 and 130 failed cell writes), while a single 1 was written.

## Cause

A 1 is written by pulling node B of each written cell down through M12 into VL2. The VL2 ground switch MG2 of the foot controller was 0.84/0.15, sized for cell currents alone, and with all sixteen cells flipping at fs_cold VL2 rose to 61 mV. B then fell too slowly, and the stored nodes ended near 0.45 V when the wordline closed.

## Fix

MG2 was widened to 4/0.15. With it, at 1.6 V, the write bench writes every pattern at fs_cold (t_write_ns 2.48, slowest cell) and at ss_cold (2.66 ns, above the 2.5 ns limit), and VL1 after the one-0 word followed by all zeros stays at 14 mV and 32 mV (runs `signoff sim signoff/tolrow.toml write --corner fs_cold` and `--corner ss_cold`, schematic). The wider switch adds junction on the feet, which moves the all-ones standby ratio from 0.656 to 0.686 (all-ones-leakage.md).

## Still open

- The write at ss_cold takes 2.66 ns. The slowest cell is a 1, whose node A stalls near 0.76 V until B has fallen, and then reaches 90 % of the supply through P11.
- The write wordline pulse of tolrow_wpulse is 3.3 ns long at ss_cold and sf_hot, which leaves only 0.75 ns and 0.89 ns before the next edge where 1 ns is needed. A shorter pulse cuts the single-1 write at fs_cold. Reweighting the delay chain towards its NMOS did not separate the two corners.
- The pulse is shorter than twice the write time at every corner where the write completes.
