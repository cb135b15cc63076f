# Write margin at 1.6 V, attempt 4: the drawn cell

## Change

The cell of attempt 3 was drawn in Magic and every bench simulates its extraction (bitcell and foot controller). Since attempt 3, P11 was shortened to 0.42/0.3, the write pulse was moved to start from the rising edge behind a predecode replica and a dummy write column, its last two chain stages were lengthened so that the wordline outlasts the slowest 1, and the wmargin bench finds each sample's level by bisection to 2 mV within one run.

## Run

The `signoff run` of signoff/tolrow.toml that .ci/run made on a clean clone of commit d0f919f with an empty HOME (2026-12-25, 3,732 s), wmargin bench, 50 samples a corner, extracted bitcell and foot controller.

## Figure

| Corner | Mean | Sigma | Mean - 4 sigma |
|---|---|---|---|
| ss_cold | 47.1 mV | 11.8 mV | -0.3 mV |
| fs_cold | 36.7 mV | 11.9 mV | -10.9 mV |

Every sample printed a figure. The same bench at higher supplies (`make wmargin-supply`, doc/notes/write-inequality.md) reaches 100 mV at mean minus 4 sigma from 1.7 V at ss_cold and from 1.8 V at fs_cold.

## Why it falls short

The race within the pulse between A's ceiling, V(WWL) - Vt(M13), and B's fall through M12 is the same as in attempt 3, and the margin moved only with the pulse and P11. The drawn cell adds wiring to node B (about 2 fF, 0.34 fF of it coupled to A, which rises while B must fall), so B falls more slowly than on the schematic. A mean minus 4 sigma of 100 mV would need M12 to carry the same current with its gate about 150 mV lower, that is Vt(M12) and Vt(M13) together about 150 mV lower, or a pulse several times longer than the 10 ns cycle leaves. Neither is available with nfet_01v8 at these corners, and the margin is measured below the supply, so a raised wordline would not count.
