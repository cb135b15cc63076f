# Write of a 0 at ss, 1.6 V, 85 C, attempt 1: the window's delay in a PMOS stage

## Change

In the delay chain of tolrow_wpulse that closes the assist window, NC1 and NC3 went from 0.42/1.05 to 0.42/0.3 and PC2 from 0.84/1.05 to 0.84/1.75 (doc/notes/assist-window-temperature.md). The row_write bench's gate times were measured again in the write bench at ss_cold.

## Run

The `signoff run` of signoff/tolrow.toml and signoff/tolrow_row.toml that .ci/run made on a clean clone of commit 7f585cc with an empty HOME (2026-12-26, 2,425 s), extracted bitcell and foot controller, and the extracted row for row_write.

## Figure

write_time_ss_hot is 2.29 ns against 2.5 ns, a written 0, with AST closing 1.93 ns after the wordline rises. Before the change the same bench gave 2.56 ns and 2.21 ns there (`signoff sim signoff/tolrow.toml write --corner ss_cold --at temp=85` on d4322f6).

The listed misses, against the CI run of 30a1fb6:

| Figure | Before | After |
|---|---|---|
| write_time at ss_cold, a 1 | 2.98 ns | 2.98 ns |
| write_time at fs_cold, a 1 | 2.81 ns | 2.80 ns |
| row_write_time at ss_cold | 2.99 ns | 3.00 ns |
| row_write_time at fs_cold | 2.85 ns | 2.85 ns |
| wmargin at ss_cold, mean (sigma) | 43.3 mV (11.9 mV) | 44.5 mV (12.0 mV) |
| wmargin at fs_cold, mean (sigma) | 32.8 mV (11.9 mV) | 32.9 mV (11.9 mV) |
| standby_leakage_ratio, all ones | 0.677 | 0.676 |
| supply_current at tt | 499.0 uA | 493.4 uA |

No listed figure worsened by more than 0.3 %. The write of a 1 and the drawn row's write time rose by at most 8 ps, and the write margins, the standby ratio and the supply current improved. The row is met, and every row that held before still holds.
