# Supply current with the extracted cells

The macro bench at tt draws 518.7 uA with both ports at 100 MHz, against 450 uA (`signoff run signoff/tolrow.toml` in .ci/run, macro bench, extracted bitcell and foot controller). The other corners draw 442 uA (sf_hot) to 549 uA (ff_cold). The extracted rows of the table below were run before the last two stages of the write-pulse chain were lengthened, which added 4 uA. The same bench gave 367 uA on the schematics before the write pulse moved to phase A and the standby repairs went in.

## Cause

Three changes add to the current. Each figure below is the macro bench at tt.

| Build | Supply current |
|---|---|
| Schematic, falling-edge write pulse, before the standby repairs | 367 uA |
| Extracted bitcell and foot controller, same circuits | 446.2 uA |
| As above, with the phase-A write pulse, its replicas and dummy write column | 484.8 uA |
| As above, with the standby header, parked inputs and long standby PMOS | 514.6 uA |
| Everything, on the schematics (`--schematic`) | 442.6 uA |

A copy of the tt run with each block on its own supply branch split the 511.7 uA it drew as follows: write drivers 164 uA, write pulse generator 134 uA, array 67 uA, read sense 64 uA, input buffers 41 uA, write decoder 25 uA, read decoder 17 uA. Within the pulse generator (a copy of the write bench at tt with the same split) the VLW follower takes about 60 uA of 124 uA. Most of that flows through its load MC, which sinks the current that the cells being written push into VL1 while the assist window is open.

The drawn cell adds about 1.4 fF of wiring to its write bitline and 0.85 fF to its read bitline, and every write bitline swings in every cycle of the bench's alternating patterns. The array also keeps its estimated 8 fF of bitline metal on each bitline until the array is drawn, although the drawn cells now carry part of that wire.

## Trial

MC at 0.42 um wide instead of 1.2 um halved the follower's current (60 uA to 31 uA in the write bench at tt), but VLW then rose to 0.77 V in the windows, above the trip point of node B, where it had peaked at 0.51 V. The load stays at 1.2 um.

## Status

The row stays open in signoff/pending. A lower current needs a VLW generator whose sink is switched by the written data, or a write that swings only the bitlines whose data change, and neither is built.
