# Write wordline spare on the extracted cell

With the bitcell and foot controller extracted, the write bench gave a wordline spare of -0.17 ns at fs_cold and 0.33 ns at ss_cold, against 0.3 ns: the slowest written 1 passed 90 % after the wordline had already fallen through 90 % at fs_cold (`signoff run signoff/tolrow.toml`, write bench, extracted bitcell and foot controller).

## Cause

The drawn cell writes a 1 about 0.6 ns later than the schematic at the slow-NMOS corners, because its wiring loads nodes B and A (doc/notes/drawn-cell-write-time.md). The write pulse had been timed on the schematic. Its end is set by the fourth and fifth stages of the delay chain in tolrow_wpulse, and the assist window by the first three, so the two can be moved apart.

## Fix

The fourth and fifth stages are 1.5 um long instead of 1 um. This lengthens the wordline pulse and leaves the assist window as it was. The write bench on the extracted cells then gives a spare of 1.17 ns at both fs_cold and ss_cold, a gap of 3.11 ns before the next edge at ss_cold and 3.15 ns at ss, 1.6 V, 85 C, and a write time of 2.81 ns at fs_cold (was 2.92 ns) and 2.98 ns at ss_cold (`signoff sim signoff/tolrow.toml write --corner fs_cold` and `--corner ss_cold`, each also with `--at temp=85` for the hot row).
