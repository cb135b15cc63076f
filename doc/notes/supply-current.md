# Supply current

The macro bench draws 499.0 uA at tt with both ports at 100 MHz, against the specification's 450 uA (`signoff run signoff/tolrow.toml` in the clean-clone CI run of commit 30a1fb6, 2026-12-25, macro bench, extracted bitcell and foot controller, the rest on its schematics). The figure is the average supply current over the 31 cycles of the checkerboard and its inverse, in which every write bitline toggles in every write because the words alternate.

## Split by block

A copy of the same tt run with a 0 V meter in the supply of each block of tolrow_macro (`signoff sim signoff/tolrow.toml macro --corner tt` on a scratch copy of the sources of commit 30a1fb6 with the meters added, 2026-12-25, same circuits and stimulus) drew 499.2 uA in all:

| Block | Current (uA) |
|---|---|
| Write drivers, 16 | 155.7 |
| Write pulse generator (chain, predecode replica, dummy write column, VLW follower and its load) | 147.9 |
| Read sense and precharge, 16 | 57.2 |
| Array, 16 rows with their foot controllers | 55.5 |
| Input buffers, 28 | 40.9 |
| Write decoder | 24.6 |
| Read decoder | 17.4 |

## Bitline metal

Before this build the array added an estimated 8 fF to each of its 32 bitlines for 16 rows of wire, while each drawn bitcell already carries its own metal2 bitline across its 5.25 um (1.42 fF of WBL and 0.85 fF of RBL a cell, as Magic extracts it). Those estimates are gone. Only the spine from the array's edge to the write drivers and to the sense stays, 10 um of metal2 at 0.12 fF/um (1.2 fF), in tolrow_macro. The same bench on the same pattern drew 518.3 uA with the double count (`signoff sim signoff/tolrow.toml macro --corner tt` on a scratch copy of the working tree before the change, 2026-12-25), so the double count cost 19.1 uA.

## Status

The row stays open in signoff/pending. Most of what remains is charge that the bench's alternating words make the write drivers move, and the write pulse generator, whose VLW follower works against a fixed load whenever the assist window is open. A VLW generator that drives and sinks only away from its level, cheaper replicas and dummy column, and one shared AST buffer are the levers that count on this bench. None is built yet.
