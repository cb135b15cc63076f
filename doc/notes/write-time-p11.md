# Write time at ss_cold and the length of P11

The write bench took 2.66 ns at ss_cold, 1.6 V, over the 2.5 ns limit. The slowest cell is a written 1. Node A stalls near 0.76 V, on M13's ceiling, until M12 has pulled B down, and then reaches 90 % of the supply only through P11, whose gate is B.

## Cause

Two things set that time: the charge on node B, which M12 removes with its gate at the ceiling (M11's 0.42/2.0 gate is 5.3 fF of about 10 fF, write-inequality.md), and the final rise of A through P11 once B is low. P11 was 0.42/0.5, long for standby leakage, and at the slow PMOS of cold ss it rose A slowly.

## Attempts

Each was run on the schematic with `signoff sim signoff/tolrow.toml write --corner ss_cold` and `leak --corner ff_cold` (85 C, 1.95 V), with the pulse then in use.

| P11 (W/L in um) | t_write at ss_cold | All-zeros standby leakage | All-zeros ratio |
|---|---|---|---|
| 0.42/0.5 (before) | 2.66 ns | 13.1 nA | 0.142 |
| 0.42/0.15 | 2.06 ns | 604 nA | 0.598 |
| 0.84/0.5 | 2.48 ns | 13.2 nA | 0.143 |
| 0.42/0.3 (chosen) | 2.34 ns | 14.6 nA | 0.154 |

At the minimum length P11 leaks forty times more when it is off, which the standby rows can't carry. At 0.3 um it leaks 11 % more and writes within the limit. A shorter M11 would take charge off node B too, but it would pull harder against M13 while A rises, at the cost of the write margin that already misses at these corners, so it was not tried and M11 stays 0.42/2.0.

## Fix

P11 is 0.42/0.3. With it the write takes 2.34 ns at ss_cold, 2.19 ns at fs_cold, 1.90 ns at sf_hot and 0.94 ns at ff_cold, the hold margin at sf_hot moves from 378 mV to 374 mV (mean of 4 samples) and the fs_cold write margin from 21.5 mV to 24.5 mV (mean of the same 4 samples). These runs were made with the write pulse that starts at the falling edge.
