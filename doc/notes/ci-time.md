# CI time

The clean-clone CI run of commit 0402a34 took 66.8 minutes on 8 cores with five jobs and about 285 job-minutes: the macro bench 96, the write-margin bench 85, wake 29, hold 22, write 15, model 11, read 4 and leak 3, then the faults (547 s) and the drawn row's configuration (about 11 minutes). On two cores that is about 145 minutes, over CI's limit of 120.

## Where the time goes

Each figure below comes from one bench at one corner (`signoff sim signoff/tolrow.toml BENCH --corner CORNER`), with ngspice's own counters (`rusage all`) on a copy of the run's deck. Other runs shared the machine, so wall times move by 10 % to 25 % with the load.

| Bench | Runs in CI | Cost of one run |
|---|---|---|
| macro | 5 | 60 ns of the pattern at tt: 798 time points, 3,266 Newton iterations, 57 s of analysis, of which 43 s loading the matrix (13 ms an iteration for about 3,400 transistors); about 100 time points a 10 ns cycle, clustered at the sequencer's output edges |
| wake | 5 | as the macro, plus an operating point with the stored pattern held by .ic that takes 45 s |
| wmargin | 250 | 2.3 s of parsing and 10 transients of 8 ns, each about 110 time points at 4.3 iterations and 2.2 ms an iteration, with 0.23 s of operating point |
| hold | 500 | 0.3 s of start-up and two ramps of about 1,000 steps of 2 ms each |
| read | 5, and 5 more under the precharge fault | 4,050 time points, set by its 10 ps step over 40 ns (29 s of analysis) |
| model | 5 | 170 s at tt, half of it the wordline block (six transients with 2 ps steps over 12 ns) |

## Changes

| Bench | Change | Figures at one corner, before and after |
|---|---|---|
| macro | 78 cycles instead of 95. The second pass reads each row's inverse word back, so the read port sees the checkerboard and its inverse from every row. The reads of rows 4, 11 and 8 after the write to row 8, the collision, the read-then-write, the back-to-back collisions and the read-only cycle after a write ride on the cycles that write each row its own word. The standby interval is two cycles. The busy window of `idd_ua` is unchanged. | tt: `idd_ua` 517.45 to 518.30 uA, `bit_errors` 0 of 85 checked samples to 0 of 72, loop delays within 5 ps (`rwl_off` 0.417 to 0.412 ns, `rph_so` 0.792 to 0.791 ns) |
| wake | 24 cycles instead of 31. One standby cycle before the wake-up edge, and the four new words are written while the stored pattern is read. | tt: `bit_errors` 0 of 25 to 0 of 21, `feet_first_mv` 228.56 both, `sby_min_mv` 1800 both; 365 s to 293 s |
| wmargin | One bisection on both cells at once (the 1 and the 0), so nine transients a sample instead of ten. Each transient after the first stops 1.1 ns after the wordline falls below 10 %, which is where the fixed stop at 7.95 ns fell at ss_cold. A sample whose level ends at an edge of the bracket prints no margin, so it fails instead of entering the mean clipped. | samples 1 to 6 with the same bitline loads: ss_cold 36, 34, 34, 42, 56, 58 mV both; tt 232, 232, 232, 242, 256, 256 mV both; 24.7 s to 22.3 s a sample at tt |
| hold | The noise ramps end at 0.45 and 0.65 of the supply instead of 0.6 and 0.8, about 240 mV past the highest trip at any corner | margins of samples 1 and 2 at tt, fs_cold and sf_hot within 0.9 mV; 3.2 s to 2.6 s a run |
| read | Steps of at most 30 ps | tt: `t_access_ns` 0.4593 to 0.4585, `t_precharge_ns` 0.5731 to 0.5737, `t_recharge_ns` 0.5773 to 0.5782; 31 s to 18 s |
| model | Steps of at most 10 ps in the wordline block | tt: each 10 % to 90 % rise within 0.8 % (0.1042 ns to 0.1047 ns at 1.95 V); 91 s to 20 s for the block |

## Tried and not kept

| Setting | Time | Figures |
|---|---|---|
| device bypass (`.option bypass=1`) | macro 11 %, wmargin 18 %, write 16 % faster | macro `loop_rph_so_ns` 0.791 to 0.820 ns; one wmargin sample of six one step lower; write `vlw_max_mv` +0.6 % |
| a maximum step of 1 ns in the macro and wake benches | 30 % faster over the first 60 ns | time reversal errors in the Icarus shim of d_cosim, which void the run |
| a maximum step of 250 ps in the write bench | 30 % faster | `t_write_ns` +2 %, `vlw_min_one1_mv` -2.7 % |
| reltol 2e-3, trtol 14 or chgtol 1e-13 | 8 % to 15 % faster | wmargin samples move by one step |

## Result

The clean-clone run of commit 30a1fb6 took 3,315 s on 8 cores with seven jobs and 314.8 job-minutes (the README has the split by bench). Its wall time fell from 67 to 55 minutes, but its job-minutes did not fall: with seven jobs instead of five each run took longer (a macro corner 21 minutes for 78 cycles, where the run of 0402a34 took 19 minutes for 95; a wmargin sample 21.7 s, where a lone run takes 13 s to 16 s), and that ate what the shorter patterns saved. signoff also runs the rows in the order of the locked limits file, so the macro and wake benches start only after the 750 hold and write-margin runs, and the wake bench waits for memory behind the five macro runs.

Both figures stay over the 30 minutes and 150 job-minutes aimed at, and on two cores the run would need about 160 minutes at these run times, over CI's limit of 120. What remains is mostly the macro bench (78 cycles at about 100 time points and 450 Newton iterations a cycle, 13 ms an iteration) and the write-margin bench (250 samples of nine transients). Halving the total needs either fewer cycles than the kinds of cycle of the macro bench allow (the full pass of a word of its own in every row and the reads of every row after standby are 32 of the 78), a cheaper write-margin trial than the full write port under a lumped load gives, or fewer concurrent jobs, which cost wall time. None of these was done here.
