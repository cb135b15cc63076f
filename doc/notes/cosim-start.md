# Sequencer state at the start of a cosimulation

The first wake run was meant to start in standby with settled feet, yet its feet started at 15 nV and SBY fell at the second clock edge.

## Cause

Two effects of d_cosim with Icarus Verilog combined:

- d_cosim sets every output low when it is created, and a change reported by the logic simulator at time zero reaches the analog side only after the model's delay. The operating point therefore sees every sequencer output low, so SBY and PRE_B were low and the feet sat at VSS.
- RST_N started low and stayed low until 0.5 ns. The logic simulator saw no falling edge, so the asynchronous reset never ran. READY and SBY stayed unknown until the first edges cleared them, and SBY fell at the second edge instead of staying high until the wake-up edge.

The first macro and wake runs gave no bit errors in spite of this, so the bit-error count alone did not show it.

## Fix

- The vectors start with RST_N high and pull it low at 0.1 ns, so the reset runs before the first edge. This is set in benches/macro_vectors.py for both benches.
- The wake bench ORs a power-on standby pulse into SBY and PRE_B with sky130_fd_sc_hd__or2_2 cells on the logic supply. The pulse holds the macro in standby for the operating point and falls at 0.4 ns, after the reset has raised SBY and PRE_B from the sequencer.
- The wake bench prints the feet level at time zero (`feet_first_mv`, `feet_last_mv`) and the lowest SBY before the wake-up edge (`sby_min_mv`), so that a start outside standby shows in its figures. At tt the feet start at 225 mV and SBY stays at 1.8 V (run `signoff sim signoff/tolrow.toml wake --corner tt`, schematic).

## Cell states lost in the operating point

The first CI run gave 160 bit errors in the wake bench at ff_cold, fs_cold and sf_hot: every read of the stored pattern returned 0xffff, while the words written after wake-up read back correctly. At those corners the operating point needed dynamic gmin stepping, which drops nodesets, and every cell settled with node A high. Holding both nodes of each cell by .ic pinned the low nodes at VSS and pulled the feet down with them. The high node of each cell is now held by .ic through the operating point and released at time zero, and the low node is left on the feet, so the operating point still settles them.
