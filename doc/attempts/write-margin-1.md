# Write margin at 1.6 V, attempt 1: wider M13 and M12

## Change

The first sizing of the bitcell (M13 0.84/0.15, M12 0.84/0.15, P12 0.42/0.5) put the ceiling of node A 25 mV below the trip point VM(B) at fs_cold with the wordline 100 mV below the supply, so no cell could be written there. M13 was widened to 1.26/0.15 and M12 to 1.68/0.15, and P12 was lengthened to 0.42/1.0, to lift the ceiling and lower VM(B).

## Run

Schematic DC runs of the bitcell's write devices alone at fs_cold, 1.6 V, with 50 mismatch samples (seeds 1 to 50), made with the first cut of the cell (commit 3a88233). The ceiling is the source voltage of M13 with its gate 100 mV below the supply and its drain at the supply, VM(B) the point where B equals A on the M12 and P12 inverter. The method and the table are in doc/notes/write-inequality.md.

## Figure

| Corner | VM(B) mean | Ceiling mean | Difference mean | Sigma | Mean - 4 sigma |
|---|---|---|---|---|---|
| fs_cold | 627 mV | 681 mV | 54 mV | 17.3 mV | -15 mV |

## Why it falls short

The write margin is a race within the wordline pulse between the ceiling of node A, V(WWL) - Vt(M13) with M13's body effect, and the fall of node B through M12, whose gate sits at that ceiling. With these sizes the race is lost before it starts: at minus 4 sigma the ceiling with the wordline 100 mV low stays below VM(B), so M12 never pulls B past the trip point however long the pulse is. The narrow devices also set the spread (17.3 mV), because each minimum-size threshold adds to it.
