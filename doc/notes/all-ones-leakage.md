# Standby leakage with every cell holding a 1

The standby leakage ratio misses its limit of 0.5 at ff_cold, 85 C, 1.95 V, with 0.656 for an array holding all ones. All zeros (0.142) and the checkerboard (0.171) meet it, and the worst standby leakage, 13.1 nA for all zeros, is below the 30 nA stretch row.

| Pattern | Standby (nA) | Grounded feet (nA) | Ratio |
|---|---|---|---|
| all ones | 2.08 | 3.18 | 0.656 |
| all zeros | 13.07 | 92.23 | 0.142 |
| checkerboard | 8.15 | 47.70 | 0.171 |

Run: `signoff sim signoff/tolrow.toml leak --corner ff_cold` (85 C and 1.95 V from the row, schematic).

## Cause

With A high, the off pull-down M11 has its gate on B, and B sits on the feet with M11's source, so standby leaves its gate-source voltage at zero and cuts its current only through body effect (60 pA to 36 pA a row). The junctions of the wide write device M13 leak about 44 pA a row in either mode, and the off PMOS P12 drops only from 28 pA to 18 pA. The feet also rise less than for other patterns, to 71 mV, because little current flows into them and the cells' own junctions on the feet drain about 40 pA a row. The grounded all-ones array leaks so little that these fixed terms set the ratio.

## Attempts

| Change | Ratio, all ones |
|---|---|
| foot controller as first drawn, after the PMOS lengths of foot-standby-leakage.md | 0.656 |
| weaker diode (MD 0.42/8) | 0.65 to 0.67 |
| longer foot switches, N1 at 0.25 um | 0.65 to 0.67 |
| VL2 switch MG2 widened from 0.84 um to 4 um for the write (write-vl2-switch.md) | 0.686 |

Two more foot-only trials were run at ff_cold, 85 C, 1.8 V on the schematic (leak bench): the ground switches MG1 and MG2 at L = 1 um gave 0.703 with the all-ones feet at 50 mV, and a diode four times weaker on top of that gave 0.693 with the feet at 54 mV. Neither raises the feet, because the reverse junctions on the feet sink about as much current as the all-ones cells leak into them, and the sixteen 3 um sources of M12 on VL2 are the largest of those junctions.

None of the foot-only changes reaches 0.5, and the wider VL2 switch that the write needs drains the feet a little more (all-ones feet at 56 mV instead of 71 mV). The bitcell is held at the sizes that the write inequality needs (write-inequality.md), so its junction areas and M11 are not changed here. The row is listed in signoff/pending with its figure.

## Drawn cell

Junction area on the feet decides this pattern, so the drawn cell shares its diffusions on the feet with its neighbours along the word and joins M13 and M11 at node A in one diffusion. The ratio of each pattern on the extracted cells is given below. No further attempt is spent on this row.

| Pattern | Standby | Grounded feet | Ratio | Feet in standby |
|---|---|---|---|---|
| All ones | 2.14 nA | 3.17 nA | 0.677 | 61 mV |
| All zeros | 14.6 nA | 94.9 nA | 0.154 | 275 mV |
| Checkerboard | 8.94 nA | 49.1 nA | 0.182 | 245 mV |

These come from the leak bench at ff_cold, 85 C, 1.95 V on the extracted bitcell and foot controller, in the `signoff run` of signoff/tolrow.toml that .ci/run made on a clean clone of commit 30a1fb6 (2026-12-25). Each bench instance of the bitcell is the lone drawn cell, whose sources on the feet are not shared with a neighbour, so the bench counts somewhat more junction on the feet than the drawn row has. The all-ones ratio stays over 0.5 and the row stays open.

## The floor, by review

The review of the drawn row (doc/design_review.rst, R15) places the floor of this pattern elsewhere than the junctions on the feet. With all ones, M11's gate and source both sit on the joined feet in both modes, P12 loses only its drain-induced share, and node A's junction (0.83 um2 of M13 and M11 diffusion, fed from VDD through P11) leaks whatever the feet do, about 44 pA of some 134 pA a row in standby. An M11 that leaked nothing would still leave the ratio near 0.49. Those figures are the review's hand analysis and have not been run in the project. The levers it names (a smaller node A diffusion, M11's length chosen with the write, leak-bench cells with the drawn row's shared diffusions) are not built.
