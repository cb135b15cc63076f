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
     - macro bench, row 7 then row 8 with reads of 7, 4 and 11, at every corner (row ``function``); write bench row ``write_pulse_gap``, which misses at ss_cold and sf_hot and is listed in signoff/pending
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
     - None within the cell's sizes. The write-margin rows at ss_cold and fs_cold are out of reach, with four recorded attempts in the locked limits. Each wmargin sample now has a figure, negative where the bench's wordline source must rise above the supply, and the lowest supply for a 4 sigma margin is recorded in doc/notes/write-inequality.md.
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
