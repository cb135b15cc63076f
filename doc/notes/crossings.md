# Crossings of the operating ranges

The five corners pair each process skew with one supply and temperature. Three other points of the specification's ranges were run once with the read, write and hold benches, because a delay chain or a leakage path can be worst there: slow and hot (ss, 1.6 V, 85 C), fast and hot at the low supply (ff, 1.6 V, 85 C), and fs at 85 C and 1.6 V.

The write bench at ss, 1.6 V, 85 C runs in every CI run, for the own rows write_time_ss_hot and write_pulse_gap_ss_hot. Its figures in the first column below come from the clean-clone CI run of commit 7f585cc (build/signoff/tolrow/spec/write/ss_cold_temp_85, extracted bitcell and foot controller). The other figures come from `make crossings JOBS=2` (`signoff sim signoff/tolrow.toml read write hold --samples 2 --corner CORNER --at ...`, logs in build/crossings_CORNER.log, extracted bitcell and foot controller), which was run on an earlier circuit, before the bitline load was corrected and before the assist window was changed, and was not run again. The hold figures are the mean of two mismatch samples, enough to show that the cell holds, not a sigma.

| Row | Limit | ss, 1.6 V, 85 C | ff, 1.6 V, 85 C | fs, 1.6 V, 85 C |
|---|---|---|---|---|
| Write time | 2.5 ns | 2.29 ns (CI) | 1.84 ns | 2.16 ns |
| Write pulse gap | 1 ns | 3.15 ns (CI) | 5.17 ns | 4.55 ns |
| Write pulse spare | 0.3 ns | 1.96 ns (CI) | 1.06 ns | 1.05 ns |
| Write start margin | 0.1 ns | 0.72 ns (CI) | 0.47 ns | 0.52 ns |
| VL1 at rest | 50 mV | 9.1 mV (CI) | 0.6 mV | 3.1 mV |
| Read access | 2.5 ns | 0.80 ns | 0.44 ns | 0.66 ns |
| Precharge | 3 ns | 0.82 ns | 0.62 ns | 0.67 ns |
| Hold margin, mean of 2 | 60 mV | 427 mV | 388 mV | 447 mV |
| Hold margin at 1.5 V, lowest of 2 | 0 mV | 394 mV | 383 mV (at 1.6 V) | 414 mV |

Every row is met at the three points. At ss, 1.6 V, 85 C the slowest write is a 0, which waits for the assist window to close, and the window is longest there (doc/notes/assist-window-temperature.md). That point is kept as the own rows write_time_ss_hot and write_pulse_gap_ss_hot. The wake, leakage, write-margin and macro benches were not run at the crossings.
