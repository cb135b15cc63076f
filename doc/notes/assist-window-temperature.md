# Assist window at the hot slow crossing

A written 0 cannot fall below VL1, which sits on VLW while AST is open, so it reaches 10 % of the supply only about 0.35 ns after AST closes. The slowest 1, which the window must outlast, is faster hot than cold: it passes half the supply about 1.7 ns after the wordline rises at ss_cold and about 0.5 ns after it at ss, 1.6 V, 85 C. The window therefore has least room at ss_cold, and a written 0 is slowest at the hot slow crossing, which is none of the five corners. The own row write_time_ss_hot judges the write bench there.

## Fault

With the first three stages of the delay chain at 1.1 um, a written 0 at ss, 1.6 V, 85 C took 2.62 ns on the schematic cell. Stages of 1.05 um took it to 2.41 ns, but after the cell was extracted and the bitline load corrected it took 2.56 ns against 2.5 ns, with AST closing 1.81 ns after the wordline rose at ss_cold and 2.21 ns after it at the hot point (write bench, extracted bitcell and foot controller, `signoff sim signoff/tolrow.toml write --corner ss_cold --at temp=85` on d4322f6).

## Cause

The window is the delay from GO rising through three inverters (NC1 pulls C1 down, PC2 pulls C2 up, NC3 pulls C3 down) and the NAND3 and driver that end AST. In cycle 2 of the same write bench with the chain's nodes saved, the half-supply crossings were, in ns from GO rising:

| Step | Devices | ss_cold | ss, 1.6 V, 85 C |
|---|---|---|---|
| GO to C1 falling | NC1, 0.42/1.05 | 0.32 | 0.45 |
| C1 to C2 rising | PC2, 0.84/1.05 | 1.15 | 1.12 |
| C2 to C3 falling | NC3, 0.42/1.05 | 0.61 | 0.78 |
| C3 to AST falling | NAND3 and AST driver | 0.78 | 0.82 |
| GO to WWL rising | | 1.06 | 0.99 |

The two long NMOS stages added 0.30 ns of the 0.39 ns by which the window grew from -40 C to 85 C. The long PMOS stage was a little faster hot, because its threshold falls as it warms and it switches only once the ramp on its gate has fallen a threshold below VDD.

## Fix

NC1 and NC3 are 0.3 um long and PC2 1.75 um, so that the window's delay sits in the PMOS stage. The write bench then gives the following (`signoff sim signoff/tolrow.toml write --corner ss_cold`, which runs both points, extracted bitcell and foot controller):

| Figure | ss_cold | ss, 1.6 V, 85 C |
|---|---|---|
| AST closes after the wordline rises (ast_window_ns) | 1.88 ns | 1.93 ns |
| Slowest write (t_write_ns) | 2.98 ns, a 1 | 2.29 ns, a 0 |
| Wordline spare after the slowest cell | 1.19 ns | 1.96 ns |
| Gap before the next edge | 3.12 ns | 3.15 ns |

The window at ss_cold is 0.06 ns longer than before, so the write of a 1 there keeps its room. The figures at the five corners are those of the latest CI run in the README. A window closed by a replica of the write of a 1 would follow that write over temperature by construction, but it needs a replica cell and is not built.
