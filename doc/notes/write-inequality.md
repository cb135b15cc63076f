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

## The slow-NMOS corners at 1.6 V

`make devices` simulates the cell's write devices alone (benches/write_devices.sp, nominal devices from the kit's fs and ss sections at -40 C and 1.6 V, the schematic's sizes). The ceiling is found as above, with WWL at VDD and at 100 mV below it. The thresholds are the model's own (BSIM4 vth at the operating point), with M13's body at VSS and its source at the ceiling, and with M12's source and body at VSS. Currents are taken with the drain at half the supply.

| Figure | fs_cold | ss_cold |
|---|---|---|
| Ceiling of A, WWL at VDD | 788 mV | 789 mV |
| Ceiling of A, WWL 100 mV below VDD | 701 mV | 702 mV |
| Vt(M13), source at the ceiling, WWL at VDD | 933 mV | 927 mV |
| Vt(M12) | 831 mV | 812 mV |
| VM(B) | 609 mV | 570 mV |
| M12 current, gate at the ceiling of a full wordline | 11.7 uA | 14.5 uA |
| M12 current, gate at the ceiling of a wordline 100 mV low | 1.56 uA | 2.24 uA |
| P12 current, gate at the ceiling of a full wordline | 2.1 nA | 0.39 nA |
| Gate capacitance of M11 on node B | 5.3 fF | 5.3 fF |

Vt(M13) with its body at the ceiling is some 0.93 V, while the gate stands only 0.81 V above the ceiling even with a full wordline. M13 delivers the 1 in weak inversion, and A approaches its ceiling only logarithmically in time. M12 sees the ceiling on its gate, within 40 mV of its own Vt, so it also works at the edge of weak inversion. Its current falls by a factor of 7.5 (fs_cold) and 6.5 (ss_cold) when the wordline drops 100 mV. P12 is a thousand times weaker still, so the static inequality holds with 92 mV (fs_cold) and 133 mV (ss_cold) to spare even at the lower wordline. Given enough time, the cell flips there.

The write margin is therefore a race, not a static limit. Node B holds about 10 fF (M11's long gate is half of it) and must fall from VDD to below the trip point of A through M12 while the wordline is high. At 1.56 uA that takes about 10 fF x 1 V / 1.56 uA = 6 ns, against a wordline pulse of 2 ns to 3 ns, and at the full wordline (11.7 uA) about 1 ns. The cell writes in one pulse only while M12's current at the ceiling stays above roughly 5 uA, and on the slope measured above that is 40 mV to 50 mV below the full wordline. This agrees with the mean margins that the bisection bench measures at these corners (20 mV to 45 mV).

A mean minus 4 sigma of 100 mV would need M12 to carry the same current with its gate 150 mV lower, that is Vt(M12) and Vt(M13) together some 150 mV lower, or a pulse several times longer than the cycle leaves. Neither is available with the kit's nfet_01v8 at these corners within a 10 ns cycle, and a wider M12 or M13 moves the margin only by the logarithm of the width ratio (M13 and M12 at 4.0/0.15 gained 20 mV). The rows stay out of reach, with their measured figures.

## Write margin against supply

The wmargin bench was run with 50 samples at 1.7 V, 1.8 V and 1.95 V at both slow-NMOS corners (`make wmargin-supply JOBS=2`, that is `signoff sim signoff/tolrow.toml wmargin --samples 50 --corner CORNER --at vdd=V`, extracted bitcell and foot controller). The figures at 1.6 V come from the `signoff run` of signoff/tolrow.toml in the clean-clone CI run of commit d0f919f, with the same circuits. All of these runs gave the wmargin bench's lumped load rows none of their drawn bitline metal.

| Corner | Supply | Mean | Sigma | Mean - 4 sigma |
|---|---|---|---|---|
| ss_cold | 1.6 V | 47.1 mV | 11.8 mV | -0.3 mV |
| ss_cold | 1.7 V | 147.5 mV | 11.7 mV | 100.6 mV |
| ss_cold | 1.8 V | 235.0 mV | 11.5 mV | 188.9 mV |
| ss_cold | 1.95 V | 360.8 mV | 11.3 mV | 315.6 mV |
| fs_cold | 1.6 V | 36.7 mV | 11.9 mV | -10.9 mV |
| fs_cold | 1.7 V | 127.4 mV | 11.8 mV | 80.1 mV |
| fs_cold | 1.8 V | 214.2 mV | 11.7 mV | 167.5 mV |
| fs_cold | 1.95 V | 341.5 mV | 11.5 mV | 295.7 mV |

Of the supplies run, the lowest at which the mean minus 4 sigma reaches 100 mV is 1.7 V at ss_cold (with 0.6 mV to spare) and 1.8 V at fs_cold. Each 100 mV of supply adds 85 mV to 90 mV of mean margin, while the sigma stays near 11.5 mV.

With that load corrected (15 lumped rows at the drawn cell's 1.42 fF each, doc/notes/supply-current.md), the CI run of commit 30a1fb6 gave 43.3 mV mean and 11.9 mV sigma at ss_cold and 32.8 mV and 11.9 mV at fs_cold, 1.6 V, about 4 mV below the figures above. The higher supplies were not run again with the corrected load.
