# Crossings of the operating ranges

The five corners pair each process skew with one supply and temperature. Three other points of the specification's ranges were run once with the read, write and hold benches, because a delay chain or a leakage path can be worst there: slow and hot (ss, 1.6 V, 85 C), fast and hot at the low supply (ff, 1.6 V, 85 C), and fs at 85 C and 1.6 V. The runs come from `make crossings JOBS=2` (`signoff sim signoff/tolrow.toml read write hold --samples 2 --corner CORNER --at ...`, logs in build/crossings_CORNER.log), with the extracted bitcell and foot controller and the rest on its schematics. The hold figures are the mean of two mismatch samples, enough to show that the cell holds, not a sigma.

| Row | Limit | ss, 1.6 V, 85 C | ff, 1.6 V, 85 C | fs, 1.6 V, 85 C |
|---|---|---|---|---|
| Write time | 2.5 ns | 2.47 ns | 1.84 ns | 2.16 ns |
| Read access | 2.5 ns | 0.80 ns | 0.44 ns | 0.66 ns |
| Precharge | 3 ns | 0.82 ns | 0.62 ns | 0.67 ns |
| Write pulse gap | 1 ns | 3.69 ns | 5.17 ns | 4.55 ns |
| Write pulse spare | 0.3 ns | 1.25 ns | 1.06 ns | 1.05 ns |
| Write start margin | 0.1 ns | 0.66 ns | 0.47 ns | 0.52 ns |
| VL1 at rest | 50 mV | 13.4 mV | 0.6 mV | 3.1 mV |
| Hold margin, mean of 2 | 60 mV | 427 mV | 388 mV | 447 mV |
| Hold margin at 1.5 V, lowest of 2 | 0 mV | 394 mV | 383 mV (at 1.6 V) | 414 mV |

Every row is met at the three points, so no block needed mending and no case was added as a row. The write time at ss, 1.6 V, 85 C (2.47 ns) is within 0.03 ns of its limit. There the self-timed write pulse is at its longest and still ends 3.69 ns before the next edge, because it now starts from the rising edge. The hot slow point stays as the own row write_pulse_gap_ss_hot. The crossings were run before the last two stages of the write-pulse chain were lengthened, which moves the wordline's end about 0.9 ns later (doc/notes/write-pulse-spare.md); the write bench at ss, 1.6 V, 85 C then gave a gap of 3.15 ns. The wake, leakage, write-margin and macro benches were not run at the crossings.
