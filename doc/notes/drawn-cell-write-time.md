# Write time of the drawn bitcell at the slow-NMOS corners

The extracted bitcell writes a 1 more slowly than its schematic at the slow-NMOS corners. With the write pulse that started at the falling edge and P11 at 0.42/0.5 in both, the write bench gave 3.53 ns at ss_cold and 3.41 ns at fs_cold with the extracted bitcell and foot controller, against 2.66 ns and 2.48 ns on the schematic. At tt the extracted and schematic write times agreed (1.346 ns and 1.352 ns). The limit is 2.5 ns.

With the pulse that starts at the rising edge, the write bench on the extracted bitcell and foot controller gives 3.58 ns at ss_cold and 3.26 ns at fs_cold (`signoff sim signoff/tolrow.toml write --corner ss_cold`, and the same at fs_cold). The row_write bench on the extracted row gives 3.57 ns at ss_cold and 3.18 ns at fs_cold (`signoff sim signoff/tolrow_row.toml row_write`). The drawn P11 in these runs is still 0.42/0.5.

With P11 drawn at 0.42/0.3, as in the schematic, and the last two stages of the write-pulse chain lengthened (doc/notes/write-pulse-spare.md), the write bench on the extracted cells gives 2.98 ns at ss_cold and 2.81 ns at fs_cold, against 2.31 ns and 2.22 ns on the schematic (`signoff sim signoff/tolrow.toml write --corner CORNER`, and with `--schematic`). The row_write bench gives 2.99 ns at ss_cold and 2.85 ns at fs_cold (`signoff run signoff/tolrow_row.toml`).

## Cause

Node A of a written 1 rises at once to about 0.75 V, V(WWL) less the threshold of M13, and stays there until B falls. With A at that level M12 conducts well under a microampere, so the stall lasts in proportion to the charge on B. Magic extracts about 2.0 fF of wiring on B and 1.5 fF on A in a lone bitcell, 0.34 fF of it between the two. Most of B's share lies under the metal1 rails, which its local interconnect column beside M12 crosses five times.

A run of the ss_cold write bench with the falling-edge pulse and the extracted bitcell but without its wiring capacitance on B gave 2.93 ns, and one without the wiring on A gave 3.05 ns, so B's wiring costs about 0.6 ns and A's about 0.5 ns.

## Fix

Not fixed. The stall also sets the schematic's write time, which is now within the limit at every corner (2.31 ns at ss_cold), and the drawn wiring lengthens it by about 0.6 ns. A shorter B, with M12 folded into two fingers and B kept off the rails, would win back part of that, but the runs without B's wiring (2.93 ns against 3.53 ns) show that B's whole wiring is worth about 0.6 ns, so even a B with no wiring would leave the extracted write at about 2.4 ns with no margin. P11 at 0.3 um was the last attempt on this row, and the row stays open.
