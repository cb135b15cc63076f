# Write margin at 1.6 V, attempt 2: wider devices and a weak P12

## Change

M13 was widened to 2.0/0.15 and M12 to 3.0/0.15, and P12 was lengthened to 0.42/3.0, so that M12 meets as little opposition as possible when B must fall.

## Run

The same schematic DC runs as attempt 1 (doc/notes/write-inequality.md), 50 samples at fs_cold, 1.6 V, and a transient write of one schematic cell at fs_cold and ss_cold with a 3 ns wordline pulse and VL1 and the 0 bitline on a 0.45 V rail for a 2 ns assist window, made with the first cut of the cell (commit 3a88233).

## Figure

| Corner | VM(B) mean | Ceiling mean | Difference mean | Sigma | Mean - 4 sigma |
|---|---|---|---|---|---|
| fs_cold | 590 mV | 695 mV | 104 mV | 11.9 mV | 57 mV |

In the transient write every written 0 was lost at fs_cold and at ss_cold.

## Why it falls short

The static inequality holds, but it is only the first half of the race between A's ceiling, V(WWL) - Vt(M13), and B's fall through M12. A weak P12 helps the 1 and ruins the 0. When a 0 is written, B has to rise through P12 before the wordline falls, and a 3 um long P12 leaves B so low that P11, whose gate is B, pulls A back up once M13 lets go. The write margin is the smaller of the two directions, so this cell has none. P12 went back to 0.42/1.0 in attempt 3.
