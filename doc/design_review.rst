Design review
=============

The plan was reviewed against the specification before design work began, and again later by reading the plan alone. Each finding below is a case that fails in the plan as it stood, with the fix that the design carries and the bench that shows it. The benches and rows are those of ``signoff/tolrow.toml``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Checkerboard to row 7, then its inverse to row 8. A wordline that falls at the edge which changes WDATA and WROW writes the new word into the old row, and the address step 0111 to 1000 glitches rows 4 and 11.
     - serious
     - The write wordline is a self-timed pulse from tolrow_wpulse and is below 10 % at least 1 ns before the rising edge.
     - macro bench, row 7 then row 8 with reads of 7, 4 and 11, at every corner (row ``function``); write bench row ``write_pulse_gap``, which is met at every corner
   * - 2
     - One 0 among 1s in row k, then all zeros to row k+1. Fifteen falling bitlines returning to VLW lift the old row's VL1 and flip its 0 cell.
     - serious
     - A 0 bitline rests at VSS and is lifted to VLW only inside the assist window.
     - write bench, pattern one 0 followed by all zeros, rows ``write_rest_vlw`` and ``write_rest_vl1`` (50 mV)
   * - 3
     - The kit's fs corner is slow NMOS with fast PMOS, against its header comment, so a corner named for the worst write ran the wrong skew.
     - serious
     - Corners fs_cold and sf_hot, with the skew of each stated.
     - write, wmargin and read at fs_cold
   * - 4
     - A 1 reaches node A through M13 alone, so A stops at V(WWL) - Vt(M13) with body effect, near VM(B) at 1.6 V on the slow-NMOS corners. No VLW level lifts that ceiling.
     - serious
     - The cell was sized to the write inequality first (M13 and M12 at 3.0/0.15, M11 0.42/2.0, P12 0.42/1.0). The static inequality closes at 55 mV (fs_cold) and 96 mV (ss_cold) at minus 4 sigma, but the dynamic write margin stays below the specification's 100 mV at fs_cold.
     - wmargin rows at fs_cold and ss_cold; doc/notes/write-inequality.md
   * - 5
     - A foot switched from WWL leaves VL1 at VSS while M13 already conducts, so every 0 cell drains VLW and the rail sags while the single 1 is written.
     - moderate
     - The foot switches from the row select SEL, one stage ahead of the wordline driver, break before make.
     - write bench, pattern one 1, figure ``vlw_min_one1_mv``
   * - 6
     - An assist window timed from WPH loses the decoder delay at the slow corners, where the 1 is slowest.
     - moderate
     - AST opens with the write enable and is sized at fs_cold and ss_cold to close after the slowest 1 has flipped.
     - write and wmargin benches at fs_cold and ss_cold
   * - 7
     - STBY and a read registered at the same edge. The read runs with the feet open and joined, and the read bitlines dump charge into them.
     - serious
     - The command at the STBY edge is served and READY falls. SBY rises one edge later.
     - macro bench, STBY raised with a read and a write on its edge
   * - 8
     - A standby kick charges the feet above their balance, and at -40 C the excess drains for milliseconds while the hold bench measures the low point.
     - serious
     - No kick. The feet rise from VSS on the row leakage and approach the balance from below.
     - hold rows at the DC operating point of the feet; leak bench
   * - 9
     - At ff and 85 C the feet settle low, PMOS leakage dominates and M13 leaks into a grounded WBL, so the standby ratio stays near 0.7.
     - serious
     - Long pull-up PMOS, a narrow long diode, WBL parked at VDD and RBL at VSS, and the leak bench on three data patterns.
     - leak bench, all-ones, all-zeros and checkerboard (row ``standby_leakage_ratio``)
   * - 10
     - With M15 on VL2, sixteen read stacks need a wide VL2 switch that leaks as much as the row in standby.
     - serious
     - M15 returns to VSS.
     - leak and read benches
   * - 11
     - Read-data hold and write-data races were budgeted at ff and 85 C, while ff at -40 C and 1.95 V is faster.
     - moderate
     - The fast corner is ff_cold.
     - macro bench at ff_cold
   * - 12
     - A write bench with one row gives each WBL about a tenth of its real load.
     - moderate
     - Each WBL in the write bench carries 15 more rows holding adverse data.
     - write bench
   * - 13
     - Sequencer outputs charged from the uncounted logic supply make ``idd_ua`` read low.
     - moderate
     - Every sequencer output enters the macro through a buffer of its own on VDD.
     - macro bench, row ``supply_current``
   * - 14
     - The CPU budget left out the 1.5 V hold row, and a write-margin search by bisection takes hours.
     - moderate
     - Each wmargin sample is one transient stepping the wordline level down; every corner of the macro is its own job.
     - CI wall time in the README
   * - 15
     - A row decoder whose A[3] input is wired to A[2] stores 8 words instead of 16, yet the checkerboard gives aliased rows the same word, so every read passes.
     - serious
     - The macro bench also writes a word unique to each address to all 16 rows and reads all 16 back.
     - macro bench, unique-word pattern
   * - 16
     - The feet never rise in a short macro run, so retention at raised feet and their discharge at wake-up never occur.
     - serious
     - A wake bench starts in standby from the DC solution with settled feet and a stored pattern, wakes up, reads every row and writes again.
     - wake bench, rows ``wake_function`` and ``wake_feet_raised``
   * - 17
     - No row times the loop from the sequencer through the macro and back with real sequencer delays, so a late RPH can let RD capture the precharged value.
     - serious
     - The flow constrains each sequencer output and SO with the macro's delays measured in the macro bench at ss_cold and ff_cold, referred to the macro pin that uses them, and the macro and wake benches pass each output through its routed clock-to-output delay (doc/notes/loop-timing.md).
     - flow bench, rows ``flow_setup`` and ``flow_hold``; macro bench at every corner
   * - 18
     - READY low in the wake-up cycle and commands served from the next edge disagree on whether the command at the edge after wake-up is served.
     - moderate
     - READY rises at the edge where SBY falls, so the command at the next edge sees READY high and is served.
     - macro and wake benches; seq bench (row ``sequencer_bench``)
   * - 19
     - The hold bench took one stored state of a deliberately skewed cell, so the larger lobe could pass every goal while a stored 0 fails.
     - serious
     - Each hold sample ramps the noise against a stored 0 and a stored 1, each with its upsetting polarity, and reports the smaller margin.
     - hold bench, figures ``margin_zero_mv`` and ``margin_one_mv``

Review of the first build
-------------------------

The whole macro on its schematics was reviewed again after it wrote and read at every corner. The findings below hold for the project. Each names the case that failed in that build.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Write of a 1 at 1.6 V and -40 C with slow NMOS. The write margin was 31 mV mean and 12 mV sigma at ss_cold, and 3 of 50 fs_cold samples were not written even at the full wordline. Node A stops near V(WWL) - Vt(M13), where M12 conducts well under 1 uA.
     - serious
     - None within the cell's sizes. The write-margin rows at ss_cold and fs_cold are out of reach, and the locked limits name the records of four attempts. Each wmargin sample now has a figure, negative where the bench's wordline source must rise above the supply, and the lowest supply for a 4 sigma margin is recorded in doc/notes/write-inequality.md.
     - wmargin at every corner; ``make wmargin-supply`` at 1.7 V, 1.8 V and 1.95 V on ss_cold and fs_cold; signoff/pending
   * - R2
     - Standby ratio with every cell holding a 1, 0.686. Long ground switches and a weaker diode raise the feet by only a few millivolts, because the reverse junctions on the feet, mostly the sixteen 3 um M12 sources, sink about as much as the cells leak into them.
     - serious
     - The drawn cell shares its diffusions on the feet along the word. The ratio is measured on the extracted cells and stays open (doc/notes/all-ones-leakage.md).
     - leak on the extracted bitcell and foot controller, all three patterns; signoff/pending
   * - R3
     - Write pulse from the falling edge. At ss_cold it ended 0.75 ns before the next edge, and no width met both the 1 ns gap and the write of a 1. At ss, 1.6 V, 85 C the chain is slower and the gap was 0.43 ns.
     - serious
     - WPH rises in phase A, and tolrow_wpulse releases WEN and AST only after a predecode replica and a dummy write column have settled. The gap is now over 3 ns at every corner and at ss, 1.6 V, 85 C.
     - write rows ``write_pulse_gap``, ``write_pulse_gap_ss_hot``, ``write_pulse_width`` and ``write_start_margin``; macro bench, row 7 then row 8
   * - R4
     - Standby at the macro's pins. The column periphery drew about 3.1 uA and the 32 wordline drivers about 4 uA at ff, 85 C, 1.95 V, against 12 nA to 92 nA for the array.
     - serious
     - Each row decoder's wordline drivers sit behind one long-channel header that is off in standby, the row and data inputs are parked, and every other PMOS that is off with its drain low in standby is long.
     - leak bench, figure ``standby_macro_na`` and own row ``standby_macro``
   * - R5
     - Mirroring along the word with shared write-bitline contacts joins neighbouring bitlines, because neighbours along a word sit on different bitlines.
     - serious
     - Neighbours along the word share only VDD, VSS, VL1 and VL2. M13's bitline contact is whole at the cell's top edge.
     - LVS of tolrow_row in signoff/tolrow_row.toml
   * - R6
     - A planted read-stack width slip trips no row, because the model is fitted to block simulations of the same netlist and the read is far inside its limit.
     - moderate
     - The planted model fault lengthens the last PMOS of the wordline drivers. It moves the model's read time with the read wordline's rise (0.655 ns to 0.737 ns at fs_cold) and misses write_pulse_width at fs_cold (0.20 ns) and ss_cold (-0.13 ns) against 0.3 ns through the write wordline.
     - [[fault]] tests/faults/rowdec_driver_long.patch
   * - R7
     - CI took 48 minutes, most of it in the write-margin bench at about 35 s a sample.
     - moderate
     - Each sample's wordline level is found by bisection within one run, and the planted faults aim at single-run benches.
     - CI wall time in the README
   * - R8
     - The project's macro pattern did not exercise a row read in one cycle and written in the next, back-to-back collisions, a one-cycle standby request and STBY with a read pending at each edge.
     - moderate
     - benches/macro_vectors.py covers each of these.
     - macro bench at every corner (row ``function``)
   * - R9
     - The write-margin bench stepped the wordline by 20 mV against a sigma of 11 mV to 12 mV, so the step set the spread.
     - moderate
     - Bisection over nine halvings to a resolution of 2 mV.
     - wmargin at every corner
   * - R10
     - A WPH made as the registered write enable ANDed with CLK glitches at the rising edge after a write cycle, and the last row is written again.
     - serious
     - The write enable is latched while CLK is low, as in a clock-gating cell, and WPH is the latch ANDed with CLK.
     - macro bench, a write to row 9 followed by a cycle that only reads row 9; seq bench, which fails on a WPH that rises while CLK is low or lasts no time (row ``sequencer_bench``)

Review of the drawn row
-----------------------

The build with the drawn row was reviewed by reading its netlists, notes and figures, by a clean-clone CI run of commit 0402a34, and by probes of the write on the extracted cell at 1.6 V and macro patterns that are held outside the project. Each entry gives the case as it failed in that build, and an open entry names the bench or row that will show its fix.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - Write of a 1 on the drawn cell, 2.98 ns at ss_cold and 2.81 ns at fs_cold with the extracted cells, against 2.5 ns. The largest load on node B is M11's own gate (0.42/2.0, about 5.3 fF of some 10 fF), and the 0.34 fF between A and B costs as much as the 1.4 fF of rails on B, because A rises while B must fall.
     - serious
     - Open. The VH write assist, which collapses the written row's VH about 0.5 V below VDD ahead of the wordline, is not built yet.
     - write bench (row ``write_time``) and row_write bench (row ``row_write_time``) at every corner on the extracted cells, both listed in signoff/pending
   * - R12
     - Write yield at 1.6 V and -40 C on slow NMOS. The write margin is 47.1 mV mean and 11.8 mV sigma at ss_cold, and 36.7 mV and 11.9 mV at fs_cold. From the fs_cold samples about 23 % of macros hold a cell that does not write at the full wordline, and the model puts such cells at about 1.6 %. The macro's result of no bit errors at every corner holds for nominal devices only.
     - serious
     - Open. The VH write assist is not built yet. A probe with it gave 81 mV mean and 11 mV sigma at ss_cold, enough for every cell to write at the full wordline, while the rows at mean minus 4 sigma stay out of reach because the margin is measured below the supply.
     - wmargin at ss_cold and fs_cold (rows ``wmargin_mean_ss_cold`` and ``wmargin_mean_fs_cold``, listed in signoff/pending), and the model's failure estimate
   * - R13
     - The VLW follower works against a fixed sink (1.2/0.15, gate at VDD) that conducts whenever the window is open, about 60 uA of the 517.4 uA supply current at tt whatever the data. Its level also moves with the data (376 mV in the one-1 window, 535 mV at its peak at ss_cold), above what its budget asks for.
     - serious
     - Open. The VLW generator that drives and sinks only away from its level is not built yet.
     - macro bench at tt (row ``supply_current``) and the VLW levels of the write bench (``vlw_level``), both listed in signoff/pending
   * - R14
     - The bitline metal is counted twice. The array added 8 fF to each of its 32 bitlines, while each drawn cell already carries its metal2 bitline across its 5.25 um (1.42 fF of WBL a cell, about 23 fF a column). About 25 uA of the supply current was charge that no silicon would draw.
     - moderate
     - Fixed. The array's 8 fF estimates are removed, and so are the estimates of bitline and wordline metal that the write and read benches added to what the drawn cells carry. Only the spine from the array's edge to the write drivers and the sense stays estimated, 10 um of metal2 at 0.12 fF/um (1.2 fF). The wmargin bench, whose 15 load rows are lumped into their access devices and carry no wire, now gives them the drawn cell's 1.42 fF each instead of a 9 fF estimate for the whole column.
     - macro bench at tt (row ``supply_current``), 499.0 uA in the CI run of commit 30a1fb6, from 518.3 uA on the same pattern with the double count (*Supply current*, with its split by block)
   * - R15
     - All-ones standby ratio, 0.677. M11's gate and source both sit on the joined feet, P12 loses only its drain-induced share, and node A's junction (0.83 um2, fed from VDD through P11) leaks whatever the feet do, about 44 pA of 134 pA a row in standby. An M11 that leaked nothing would still leave 0.49, so the junctions on the feet are not the cause.
     - serious
     - Open. A smaller diffusion on node A (M13 folded around it) and leak-bench cells with the drawn row's shared diffusions are not built yet. M11's length is to be chosen against this row and the write together.
     - leak bench, every pattern (row ``standby_leakage_ratio``, listed in signoff/pending), and hold
   * - R16
     - CI time. The clean-clone run of 0402a34 spent about 265 job-minutes in the spec check alone (macro 96, wmargin 85, wake 29, hold 22, write 15, model 11), before the faults and the drawn row. On a machine with two cores that is about 150 minutes, over CI's limit of 120 minutes.
     - serious
     - Open. The macro pattern went from 95 to 78 cycles and the wake pattern from 31 to 24, each kind of cycle kept; the write-margin search takes nine transients a sample that stop 1.1 ns after the wordline falls; the hold ramps end sooner; the read and model blocks take the steps their measures need; CI runs one job a core. The clean-clone run then took 55 minutes on 8 cores with seven jobs and 314.8 job-minutes, because seven jobs slow each run by a quarter to a third against a machine with few, and the macro and wmargin benches still take two thirds of it (*CI time*).
     - CI wall time and job-minutes in the README; ``ci_time`` in signoff/pending
   * - R17
     - The two 'tool:' rows in signoff/pending blamed signoff for reading the out_of_reach records as file names. It does so by design, because each record must be a file of the project (three or more, with different content), and the locked rows named sentences instead.
     - moderate
     - Fixed. Each of the four attempts has a record of its own in doc/attempts (*Write margin at 1.6 V*, attempts 1 to 4), and the locked limits name them. The two wmargin rows stay in signoff/pending with their figures and no 'tool:' reason.
     - spec check of ``wmargin_mean_ss_cold`` and ``wmargin_mean_fs_cold``
   * - R18
     - Provenance. The note on supply current gave 518.7 uA with no commit, neither its table of builds nor the drawn-cell table of the all-ones note named a run, and that note's 0.676 disagreed with the 0.677 in signoff/pending. The README also set the schematic's 442.6 uA, taken before the routed sequencer delays went in, beside the extracted 517.4 uA as if the two were alike.
     - moderate
     - Fixed. Every figure in the README, the notes and the datasheet names its run.
     - reading
   * - R19
     - The array and the macro were typed out by a generator script where the specification asks for hand-written SPICE. The leaf schematics place their devices in a grid joined only by labels, and none shows its circuit.
     - moderate
     - Fixed for the array and the macro, whose netlists are now hand-written, and the generator is gone. A leaf schematic is redrawn only when its leaf is redesigned. No leaf has been yet, so that part is open.
     - reading
   * - R20
     - The hold bench forces a ramp onto node A, so it reads the N-curve's voltage margin and not the butterfly margin that is usually quoted. It cannot see M11 and P11, and its figure did not move when a probe shortened M11 from 2 um to 0.5 um.
     - moderate
     - The hold bench states that it measures the N-curve's voltage margin (a ramp forced on node A, the B inverter's trip point against A's rail) and that it is blind to M11 and P11 by construction. The butterfly margin is open and will come with the VH write assist.
     - hold bench, and the datasheet for the butterfly margin
   * - R21
     - VH lowered by 0.5 V in standby as a lever for all ones. B of every 0 cell sits at VH and drives P11's gate, so P11 leaks about 1 nA a cell at ff, 85 C. The all-zeros ratio would rise from 0.154 to about 3 and the 200 nA macro row would fail, for a gain of 18 pA a row with all ones. The hold rows cannot see P11 (R20).
     - serious
     - Open. VH is to stay at VDD in standby, with the per-row VH clamp long or stacked, and the clamp is not built yet.
     - leak bench, every pattern, and row ``standby_macro``
   * - R22
     - A written 0 with VH restored only when AST closes. B of the 0 rises through P12 only once VH is back, and needs about 1.2 ns at ss_cold and 1.5 ns at 85 C to pass the A-side trip point plus about 0.3 ns of restore, where the pulse leaves 2.2 ns to 2.6 ns. That is about 0.4 ns to spare at the hot crossing before mismatch, and no budget watched B of a written 0.
     - serious
     - Open. The VH window is to close soon after WWL rises, with VH back a restore time before AST closes, and a row is to hold B of the slowest written 0 past the A-side trip point 0.3 ns before WWL falls at minus 4 sigma. Neither is built yet.
     - write bench, and wmargin in the 0 direction
   * - R23
     - The VH lead in the macro. WROW reaches the decoder about 0.7 ns after WPH and the decode settles about 1.4 ns after it, while WWL rises 2.45 ns after WPH, which leaves a lead of about 1 ns instead of the probe's 2 ns. At that lead the write takes about 2.6 ns with M11 as drawn and 2.2 ns with M11 at 0.42/1.0. A VH window opened by WPH would also collapse the previous row while WROW still changes.
     - serious
     - Open. The VH window is to open from the predecode replica, with WEN released at least 1.5 ns later at ss_cold, and the write bench is to step its address on every write with the sequencer's routed delay. Neither is built yet.
     - write bench, with a row for the VH lead
   * - R24
     - The supply budget of the VH assist. Taking the follower's 50 uA and the doubled bitline metal's 25 uA off the 517.4 uA at tt and adding 5 uA to 13 uA for the assist gives 447 uA to 455 uA. The assist's other costs (the VHC and VHW lines, the previous row's collapse, P11's crowbar in each cell written 0) bring it to about 460 uA to 480 uA, and a driver that charges only changing bitlines saves nothing on the bench's alternating words.
     - serious
     - Open. Beyond the bitline estimates of R14, the savings that survive alternating data (the VLW generator, cheaper replicas and dummy column, which added 38.6 uA, and one shared AST buffer) are not built yet. The aim is 400 uA before the VH assist and at most 450 uA with it.
     - macro bench at tt (row ``supply_current``, listed in signoff/pending)
   * - R25
     - The VLW row against a collapsed VH. With VH 0.5 V low, B's static trip point falls from 0.57 V to about 0.35 V to 0.4 V at ss_cold, so a static rule of VLW 100 mV below it would force VLW to 0.25 V to 0.3 V and undo the VL1 assist. Held at VDD, the rule would guard a state that the window never has, while M12 with its gate at 0.45 V passes about 1 nA and moves B by millivolts.
     - serious
     - Open. The VLW row is to be transient, with B of every 0 cell on VLW held above the A-side trip point while VH is collapsed, at every corner and hot, and the static trip points at both VH levels printed. It waits for the VH assist.
     - write bench (``vlw_level``, listed in signoff/pending)
   * - R26
     - The write's timing rows are judged on a bench that launches WPH, WROW and WDATA at the clock edge. A macro run with the routed sequencer delays, held outside the project, started the write only 0.011 ns after the last 0 bitline settled at fs_cold (row 0.1 ns, bench 0.26 ns at its worst) and had WWL below 10 % only 1.11 ns before the next edge at ss_cold (row 1 ns, bench 3.11 ns). The dummy write column, launched from WPH, runs ahead of the data. No bit error followed at any corner.
     - serious
     - Open. The write benches are to drive their inputs with the routed delays, the dummy write column is to be launched by a signal with the data's timing, and the flow's loop budget is to take fs_cold as well. None of this is built yet.
     - write rows ``write_start_margin``, ``write_pulse_gap`` and ``write_pulse_gap_ss_hot`` at every corner, met today on a bench that launches at the edge, and the macro bench
   * - R27
     - A written 0 at ss, 1.6 V, 85 C waits for AST, whose long NMOS chain stages slow when hot: 2.56 ns.
     - moderate
     - NC1 and NC3 at 0.3 um, PC2 at 1.75 um.
     - write bench, row ``write_time_ss_hot``
