# Write margin at 1.6 V, attempt 3: sized to the inequality, with a long M11

## Change

M13 and M12 at 3.0/0.15, P12 at 0.42/1.0, and M11 at 0.42/2.0, so that M11 fights M13 less while A rises. The VL2 ground switch of the foot controller was widened from 0.84/0.15 to 4/0.15, because words with many 1s raised VL2 to 61 mV and stalled B (doc/notes/write-vl2-switch.md). The static inequality at minus 4 sigma came to 55 mV at fs_cold and 96 mV at ss_cold with the wordline 100 mV low.

## Run

The wmargin bench (50 samples a corner, the wordline lowered in 20 mV steps, one transient a step) in the `signoff run` of signoff/tolrow.toml that .ci/run made on a clean clone, whose figures commit 8e7dcac records. Every cell was on its schematic.

## Figure

| Corner | Mean | Sigma | Mean - 4 sigma |
|---|---|---|---|
| ss_cold | 31.2 mV | 12.2 mV | -17.7 mV |
| fs_cold | no mean: 3 of 50 samples were not written even at the full wordline | | |

The 20 mV steps set part of the spread and read each margin up to one step low; the bench moved to bisection to 2 mV after this run.

## Why it falls short

The margin is a race within the pulse between A's ceiling, V(WWL) - Vt(M13), and B's fall through M12. With a full wordline at the slow-NMOS corners A stops near 0.79 V and M12, whose gate sits there within 40 mV of its own threshold, carries about 12 uA (fs_cold) to 15 uA (ss_cold). With the wordline 100 mV low the ceiling drops by 90 mV and M12's current by a factor of 6.5 to 7.5 (1.56 uA at fs_cold). Node B holds about 10 fF, half of it M11's long gate, so at that current it needs about 6 ns to fall 1 V, against a pulse of 2 ns to 3 ns. The cell therefore writes in one pulse only within 40 mV to 50 mV of the full wordline, and widening M12 or M13 gains only the logarithm of the width ratio, because both work at the edge of weak inversion.
