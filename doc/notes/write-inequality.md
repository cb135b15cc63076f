# Write inequality of the bitcell

A 1 reaches node A only through M13, so A can rise no higher than V(WWL) - Vt(M13) with the body effect of M13 at node A, and B flips only once A passes VM(B). The cell was sized for

V(WWL) - 0.1 V - Vt(M13, body) - VM(B) > 4 sigma

at fs_cold and ss_cold, 1.6 V, before the VLW level was chosen.

## Method

Schematic DC runs of the cell's devices alone, outside CI. VM(B) is the point where V(B) = V(A) in a sweep of A on the M12/P12 inverter with VL2 at VSS. The ceiling is the source voltage of M13 with its drain at VDD, its gate at VDD - 0.1 V and a source current of 0.1 uA x W/L (2 uA for 3.0/0.15). Sigma comes from 50 mismatch samples with fixed seeds 1 to 50 (the kit's `_mm` statistics), both terms drawn together.

## Result

| Sizes (W/L in um) | Corner | VM(B) mean | Ceiling mean | Difference mean | Sigma | Mean - 4 sigma |
|---|---|---|---|---|---|---|
| M13 0.84/0.15, M12 0.84/0.15, P12 0.42/0.5 | fs_cold | 687 mV | 662 mV | -25 mV | | fails |
| M13 1.26/0.15, M12 1.68/0.15, P12 0.42/1.0 | fs_cold | 627 mV | 681 mV | 54 mV | 17.3 mV | -15 mV |
| M13 2.0/0.15, M12 3.0/0.15, P12 0.42/3.0 | fs_cold | 590 mV | 695 mV | 104 mV | 11.9 mV | 57 mV |
| M13 3.0/0.15, M12 3.0/0.15, P12 0.42/1.0 (chosen) | fs_cold | 609 mV | 702 mV | 93 mV | 9.5 mV | 55 mV |
| M13 3.0/0.15, M12 3.0/0.15, P12 0.42/1.0 (chosen) | ss_cold | 570 mV | 703 mV | 134 mV | 9.4 mV | 96 mV |

The static inequality closes with the chosen sizes. It is not sufficient, however. A transient write of one cell (assist window 2 ns, VL1 and the 0 bitline on a 0.45 V rail, WWL pulse 3 ns) shows what the inequality leaves out:

- M11 still conducts while A rises, so A settles where M13's current equals M11's, below the static ceiling. M11 was made long (0.42/2.0) to shrink that current.
- B discharges through M12 only once A is well above VM(B), because at VM(B) itself the inverter's current is a fraction of a microampere. The dynamic trip point lies some tens of millivolts above VM(B).
- The gate of P12 couples the rising A into B and lifts B above VDD for a while. P12 was therefore kept at 0.42/1.0 rather than 3.0 um long, which also lets B rise fast enough in a write of 0 that P11 can't restore A after WWL falls (P12 at 0.42/3.0 lost every 0 write at fs_cold and ss_cold).

With the chosen sizes the nominal cell at fs_cold, 1.6 V, writes a 1 with WWL at VDD in about 2.2 ns and still writes with WWL 40 mV below VDD, but not 60 mV below (M13 4.0/0.15 with M11 0.42/3.0 and M12 4.0/0.15 moved that to 60 mV, not 80 mV). The write margin rows (100 mV at mean minus 4 sigma) are therefore expected to miss at fs_cold and ss_cold. They are carried as pending with the measured figures; nothing else of the design was weakened to compensate.
