# Tolrow

Tolrow is a 16-word by 16-bit dual-port SRAM macro for SKY130, with one write port and one read port served in the same 100 MHz cycle, for supplies of 1.6 V to 1.95 V and temperatures of -40 C to 85 C. It stores a word in a row of sixteen 7T cells. Each row has its own feet: the source of the A-side pull-down (VL1) rises onto the VLW rail for the start of a write, so that a 1 can be written through the single write access device, and in standby both feet are joined on a diode-connected NMOS, which cuts the array leakage. At all other times both feet are at ground.

```
                 WA[3:0] WE WD[15:0]   RA[3:0] RE   STBY
                        |                  |          |
                 +------+------------------+----------+------+
     CLK ------->|              tolrow_seq (SystemVerilog)   |----> RD[15:0] COLL READY
                 +--+-------+--------+--------+-------+------+
                WROW,WPH  WDATA    RROW,RPH  PRE_B   SBY
                    |       |        |        |       |
  +-------------+   |   +---+--------+--------+---+   |
  |tolrow_wpulse|<--+   | 16 x tolrow_wdrv        |<--+
  | WEN, AST,   |------>| WBL[15:0]               |   |
  | VLW rail    |       +-------------------------+   |
  +------+------+                                     |
         | WEN   SEL[15:0] +-------------------+      |
  +------+------+--------->| 16 rows:          |<-----+
  |tolrow_rowdec| WWL[15:0]| tolrow_foot +     |
  | write port  |--------->| 16 tolrow_bitcell |
  +-------------+          |                   |
  |tolrow_rowdec| RWL[15:0]|                   |
  | read port   |--------->+---------+---------+
  +-------------+                    | RBL[15:0]
                           +---------+---------+
                           | 16 x tolrow_rsense|----> SO[15:0] to tolrow_seq
                           +-------------------+
```

## Results

Every figure below comes from the `signoff run` of signoff/tolrow.toml that .ci/run made on a clean clone of commit 7f585cc with an empty HOME, 2026-12-26 (report in build/signoff/tolrow/report.json), unless the row says otherwise. The bitcell and the foot controller are simulated from their extracted layout, and the other leaf cells from their schematics inside the hand-written row, array and macro.

| Row | Limit | Figure | Where | Status |
|---|---|---|---|---|
| Whole macro, bit errors (`function_typ`, `function`) | 0 | 0 at every corner (72 checked samples each) | macro bench, five corners | met |
| Wake-up from settled standby, bit errors (own row) | 0 | 0 at every corner; feet start at 201 mV (sf_hot) or more | wake bench | met |
| Supply current, both ports at 100 MHz | 450 uA | 493.4 uA | macro bench, tt | missed |
| Read access, RWL to SO | 2.5 ns | 0.62 ns worst (ss_cold) | read bench | met |
| Precharge from parked or read level (own rows) | 3 ns | 0.71 ns worst (ss_cold) | read bench | met |
| Write, WWL to 90 % or 10 % | 2.5 ns | 1.51 (tt), 2.98 (ss_cold), 1.04 (ff_cold), 2.80 (fs_cold), 2.03 ns (sf_hot); 2.29 ns at ss, 1.6 V, 85 C, a written 0 (own row `write_time_ss_hot`) | write bench | missed at ss_cold and fs_cold, met at ss, 1.6 V, 85 C |
| Write of the drawn row alone (tolrow_row) | 2.5 ns | 2.34 (tt), 3.00 (ss_cold), 2.32 (ff_cold), 2.85 (fs_cold), 2.22 ns (sf_hot) | row_write bench, signoff/tolrow_row.toml, extracted row | missed at ss_cold and fs_cold |
| Write pulse gap before the edge (own rows) | 1 ns | 3.12 ns worst (ss_cold), 3.15 ns at ss, 1.6 V, 85 C | write bench | met |
| Wordline spare after the slowest cell (own row) | 0.3 ns | 1.15 ns worst (fs_cold) | write bench | met |
| Write start after the replicas (own row) | 0.1 ns | 0.27 ns (ff_cold) | write bench | met |
| VLW and VL1 at rest after a one-0 word (own rows) | 50 mV | 6.5 mV worst (VL1, ss_cold) | write bench | met |
| Hold margin at 1.6 V, mean - 4 sigma (the N-curve's voltage margin, doc/notes/hold-bench-method.md) | 60 mV | 345 mV worst (sf_hot: mean 372 mV, sigma 6.8 mV) | hold bench, 50 samples a corner | met |
| Hold margin at 1.5 V, every sample (stretch) | 0 mV | 329 mV lowest (sf_hot) | hold bench, 50 samples a corner | met |
| Write margin at 1.6 V, mean - 4 sigma | 100 mV | 192 (tt), 148 (ff_cold), 365 (sf_hot), -3.4 (ss_cold), -14.8 mV (fs_cold) | wmargin bench, 50 samples a corner | missed at ss_cold and fs_cold, out of reach (doc/attempts) |
| Standby leakage against grounded feet | 0.5 | 0.676 (all ones), 0.154 (all zeros), 0.182 (checkerboard) | leak bench, ff_cold, 85 C, 1.95 V | missed |
| Standby array leakage at 1.8 V (stretch) | 30 nA | 13.0 nA | leak bench, ff_cold, 85 C | met |
| Whole macro in standby (own row) | 200 nA | 41.3 nA | leak bench, ff_cold, 85 C, 1.95 V | met |
| Model read access against the read deck | 15 % | 7.1 % worst (tt) | model bench | met |

The write time and the write margin at the slow-NMOS corners, the all-ones standby ratio and the supply current miss their limits. signoff/pending lists each with its figure, and the notes in doc/notes give the causes: the write of a 1 through the single access device (write-inequality.md, drawn-cell-write-time.md, and the four recorded attempts in doc/attempts), the all-ones leakage (all-ones-leakage.md) and the current of the write port (supply-current.md, with its split by block). The write margin reaches 100 mV at mean minus 4 sigma from 1.7 V at ss_cold and from 1.8 V at fs_cold in the runs of `make wmargin-supply` recorded in write-inequality.md, which were made before the wmargin bench's bitline load was corrected.

Since the CI run of commit d0f919f, the array and the benches count the drawn bitline metal once (doc/notes/supply-current.md). That took the supply current at tt from 518.3 uA to 499.2 uA on the same pattern (the two runs of doc/notes/supply-current.md), the read access at ss_cold from 0.80 ns to 0.62 ns, and the mean write margin at ss_cold from 47.1 mV to 43.3 mV, because the wmargin bench's lumped load rows now carry the drawn cell's bitline.

The write bench also runs at ss, 1.6 V, 85 C in every CI run, because a written 0 waits there for the assist window, which is longest at that point. The own row `write_time_ss_hot` holds it to 2.5 ns, and this run gives 2.29 ns (doc/notes/assist-window-temperature.md). The other crossings of the operating ranges (ff and fs at 1.6 V and 85 C, and the read and hold benches at ss, 1.6 V, 85 C) met every row in the runs of doc/notes/crossings.md, which were made on an earlier circuit and not run again.

### Model

The Python model (doc/model.md) takes its parameters from block simulations of the same netlist at each corner and predicts the read access time, the hold and write margins with their sigma, the array leakage and a bit-failure estimate from 1.5 V to 1.95 V. The model bench compares its read access time with the read deck on the same corner (row `model_read_agreement`, at most 15 %). The read access figures below come from the model bench of the CI run named above, and the write margins and the lowest supply from `make model` on the same sources (2026-12-26), both model figures with the extracted bitcell and foot controller.

| Corner | Read access, model | Read access, read deck | Error | Write margin at 1.6 V, model, mean (sigma) | Lowest supply for 100 mV at 4 sigma, model |
|---|---|---|---|---|---|
| tt | 0.337 ns | 0.363 ns | 7.1 % | 238.6 mV (13.7 mV) | 1.6 V |
| ss_cold | 0.585 ns | 0.625 ns | 6.4 % | 43.5 mV (12.6 mV) | 1.8 V |
| ff_cold | 0.222 ns | 0.238 ns | 6.6 % | 202.2 mV (13.3 mV) | 1.6 V |
| fs_cold | 0.506 ns | 0.536 ns | 5.5 % | 28.2 mV (13.2 mV) | 1.8 V |
| sf_hot | 0.376 ns | 0.401 ns | 6.2 % | 455.7 mV (15.2 mV) | 1.5 V |

The model's mean write margin lies within 10 mV of the wmargin bench's at tt, ss_cold, ff_cold and fs_cold, and 47 mV above it at sf_hot (doc/model.md). The lowest supply is read on the model's grid of 1.5, 1.6, 1.7, 1.8, 1.9 and 1.95 V. Its bit-failure estimate and the figures against supply are in doc/datasheet.md.

### Sequencer

| Row | Limit | Figure | Bench |
|---|---|---|---|
| Sequencer testbench, failed checks (`sequencer_bench`) | 0 | 0 of 87,682 checks over 21,930 cycles | seq, Icarus Verilog |
| Reset test, unknown outputs (`sequencer_reset`) | 0 | 0 in 998 samples of 46 outputs | seq_reset, Icarus Verilog |
| Setup slack, worst of slow and fast, 5 % derate (`flow_setup`) | 0 ns | 0.461 ns | flow, routed |
| Hold slack, worst of slow and fast, 5 % derate (`flow_hold`) | 0 ns | 0.210 ns | flow, routed |
| Detailed route violations (`flow_routing`) | 0 | 0 | flow, routed |
| Derate applied (`flow_derate`) | 5 % | 5 % | flow, routed |

The sequencer's testbench (tests/seq/tolrow_seq_tb.sv) checks RD, COLL and READY every cycle against a cycle model of its own and fails on SBY high with WPH or RPH, over every command type and pair, collisions on every row, standby on each command type, one-cycle standby requests, resets in a write and a seeded random run. The reset test fails on any unknown output after reset from power-up and from resets in each phase. The flow (flow/run.sh) takes the sequencer through the kit's OpenROAD flow for sky130hd and times the routed design at the slow (ss, -40 C, 1.6 V) and fast (ff, -40 C, 1.95 V) Liberty corners with a 5 % derate, its outputs and SO constrained with the macro's delays measured at ss_cold and ff_cold. The macro and wake benches pass each sequencer output through its routed clock-to-output delay, and flow/loop_delays.tcl holds the macro's delays from macro runs at ss_cold and ff_cold on the same sources (`make loop-delays`, 2026-12-25; doc/notes/loop-timing.md).

### CI time

The clean-clone run of .ci/run on commit 7f585cc with an empty HOME took 2,425 s (40 minutes) on 8 cores with seven sign-off jobs, 215.6 CPU-minutes (the user and system time of .ci/run and all it started, from `/usr/bin/time -v`) and 219.8 job-minutes: the sum, over every run folder that the two `signoff run` calls left in build/signoff, of the time from the folder's first file to its last (.ci/job_minutes.py). Both are over the 30 minutes and 150 job-minutes aimed at (doc/notes/ci-time.md).

| Part | Runs | Job-minutes |
|---|---|---|
| macro bench | 5 | 76.9 |
| wmargin bench | 250 | 57.7 |
| wake bench | 5 | 23.8 |
| hold bench | 500 | 17.4 |
| write bench | 6 | 12.0 |
| model bench | 5 | 4.7 |
| leak, read, flow, seq and seq_reset benches | 10 | 4.4 |
| faults of signoff/tolrow.toml | 3 | 15.1 |
| signoff/tolrow_row.toml, row_write at five corners, DRC, LVS and its fault | | 7.6 |

The row `write_time_ss_hot` added no run to CI, because it reads the write bench's run at ss, 1.6 V, 85 C that `write_pulse_gap_ss_hot` already made. The locked limits were copied again after this run, with the macro bench's rows first; the run itself had them later in the list.

On a machine with two cores .ci/run starts two jobs, and the same work needs at least 108 minutes (the CPU-minutes over two cores), close to CI's limit of 120. A run on two cores was not made.

## Layout

The drawn core is tolrow_row, sixteen bitcells and their foot controller, drawn in Magic by layout/tolrow_row.tcl under the kit's ordinary logic rules. `make layout` runs the script into build/layout (tolrow_bitcell.mag, tolrow_foot.mag, tolrow_row.mag and tolrow_row.gds). No layout file is committed.

![tolrow_row, bit 0 on the left, the foot controller on the right](doc/tolrow_row.png)

The bitcell is drawn once with every gate vertical and is stepped along the word, each odd cell mirrored about its vertical edge. Neighbours share only their VDD, VSS, VL1 and VL2 contacts, so the sources of M11 and M12 on the feet are split between two cells. M13's write bitline contact is centred on the top edge, where the next row of the array, mirrored, shares it, and it never lies on an edge shared along the word. Node A is one diffusion for M13 and M11. The wordlines and the rails run along the row in metal1 and the bitlines across it in metal2. Every bitcell holds an nwell tap and a substrate tap, so a lone cell extracts and matches by itself. The foot controller puts its logic in one P row and one N row with a poly column for each input, and its ground switches, standby join and diode beside them on the row's rails.

| Item | Value |
|---|---|
| Bitcell pitch | 3.78 um by 5.25 um, 19.8 um2 a bit |
| Foot controller | 17.4 um by 5.2 um |
| Row | 78.2 um by 5.5 um, 431.4 um2, 27.0 um2 a bit with the foot controller |
| Wiring capacitance of the row, extracted | 135 fF |
| M11 source on VL1, extracted in the row | 0.059 um2, 0.70 um perimeter a cell |
| M12 source on VL2, extracted in the row | 0.42 um2, 3.28 um perimeter a cell; 0.795 um2 at the two end cells |

The schematic gives each of those sources 0.122 um2 and 0.87 um2. A lone bitcell, as signoff/tolrow.toml extracts it for the benches, has the unshared areas (0.111 um2 and 0.795 um2), so its benches count more junction on the feet than the drawn row has.

| Port | Layer | Runs |
|---|---|---|
| WBL0 to WBL15, RBL0 to RBL15 | metal2 | across the row |
| WWL, RWL, VDD, VSS | metal1 | along the row |
| SEL, SBY, VLW | metal1 | in the foot controller |

signoff/tolrow_row.toml checks the row against the kit's KLayout deck and Magic's full rules, matches it to build/netlist/tolrow_row_lvs.spice (which `make netlist` puts together from the two netlisted leaf cells and spice/tolrow_row.spice), extracts it and runs the row_write bench on it. In signoff/tolrow.toml the bitcell and the foot controller carry layout keys, so every bench of the macro simulates their extracted netlists inside the hand-written row, array and macro. `make pex` runs `signoff run signoff/tolrow_row.toml`, then the write and read benches of signoff/tolrow.toml at tt into build/sim_pex. `make picture` draws doc/tolrow_row.png again from the GDS.

The row_write bench (benches/row_write.sp, typed out by benches/row_write_deck.py) writes the words of the write bench into the drawn row alone, with each write bitline loaded by 15 more drawn rows that hold the inverse of the one 1 word. WWL, SEL, SBY, VLW and each WBL are driven by copies of the output stages of their real drivers, whose gates switch at the times measured in the write bench at ss_cold, the slowest corner. Those times serve every corner, so at tt, ff_cold and sf_hot the slowest write is a 0 that waits for the ss_cold assist window to close, and the figure is pessimistic there.

| Corner | tt | ss_cold | ff_cold | fs_cold | sf_hot |
|---|---|---|---|---|---|
| Row write time, extracted row (limit 2.5 ns) | 2.34 ns | 3.00 ns | 2.32 ns | 2.85 ns | 2.22 ns |

These come from the `signoff run` of signoff/tolrow_row.toml in the CI run of commit 7f585cc named above.

Four faults are planted in copies of the project, each a [[fault]] of the two configurations.

| Patch | Slip | Caught by |
|---|---|---|
| tests/faults/foot_drain_on_vss.patch | the shared drain of the foot's ground and assist switches drawn on the VSS track | LVS of tolrow_row |
| tests/faults/rsense_precharge_copied.patch | the precharge device of tolrow_rsense a copy of the foot controller's standby PMOS (0.42/0.5), never resized | precharge_time at ss_cold (4.12 ns) and sf_hot (3.39 ns) against 3 ns (doc/notes/precharge-fault.md) |
| tests/faults/rowdec_driver_long.patch | the last PMOS of every wordline driver 0.35 um long, the length of the decoder's standby header | write_pulse_width at ss_cold (0.11 ns) and fs_cold (0.24 ns) against 0.3 ns; in a trial run before the bitline correction it moved the model's read access time at fs_cold from 0.655 ns to 0.737 ns |
| tests/faults/seq_standby_early.patch | SBY registered straight from STBY, one edge early | sequencer_bench, 1,083 failed checks |

The figures that the faults miss by come from the faults check of the CI run of commit 7f585cc. The model figures of the wordline-driver slip come from a single trial run at fs_cold (`signoff sim` on a patched copy, 2026-12-24) and were not run again.

## Use

The tools come with the machine image: ngspice 45 with the d_cosim code model for Icarus Verilog (ivlng), xschem, Icarus Verilog, Magic, the SKY130 kit under `PDK_ROOT` (default /opt/pdk), and `signoff`, the project's sign-off command. Python 3 with pytest runs the tests. On a fresh machine,

    make typ
    make test

build the leaf netlists and the sequencer, then run the main job and the tests. `make typ` runs the whole macro on transistors with the sequencer at 1.8 V and 27 C: both ports carry the checkerboard and its inverse, every row gets a word of its own, and collisions and a one-cycle standby request come before a standby interval and the last reads of every row. It prints `bit_errors` and `idd_ua`. Other targets:

| Target | What it runs |
|---|---|
| `make mc VDD=1.6` | hold and write margins, 50 mismatch samples with fixed seeds at each corner |
| `make signoff` | `signoff run` on signoff/tolrow.toml |
| `make generated` | types out the generated decks and the macro and wake bench vectors again |
| `make layout` | draws the bitcell, the foot controller and the row into build/layout |
| `make picture` | renders doc/tolrow_row.png from the drawn row |
| `make pex` | signs off the drawn row (DRC, LVS, extraction, row_write at five corners, the layout fault), then runs the write and read benches at tt on the extracted cells |
| `make crossings` | the read, write and hold benches at ss, ff and fs with 1.6 V and 85 C, outside sign-off |
| `make wmargin-supply` | the write margin at 1.7 V, 1.8 V and 1.95 V on ss_cold and fs_cold, 50 samples each, outside sign-off |
| `make devices` | the write devices' thresholds and currents at the slow-NMOS corners |
| `make model` | the model bench at every corner and at ff_cold from -40 C to 85 C, a table for each corner, and build/model/model.json |
| `make datasheet` | doc/datasheet.md and its plots in doc/plots, from the last `signoff run` (SIGNOFF_RUN), the sweeps and the model |
| `make sweeps` | the datasheet's sweeps: read and write against supply, hold and write margin against supply (20 samples), standby against temperature, and the read with the published boost |
| `make seq`, `make seq-reset` | the sequencer's self-checking testbench and its reset test in Icarus Verilog |

A missing tool, or a VDD outside 1.5 V to 1.95 V, stops a target with an error.

## Sign-off

`signoff` judges the project: it runs every bench of signoff/tolrow.toml at the corners of the locked limits file signoff/tolrow.limits.toml and holds each figure to its row. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending, which holds each row that is not met, with its figure and reason, and each part that is not built yet. CI (`.ci/run`) builds from source, runs the tests and then `signoff run` on every configuration in signoff/.

## Operation

Commands are registered at the rising edge of CLK. In the high half of the cycle (phase A) the read bitlines are precharged, and the write drivers put the new word on the write bitlines. In a write cycle the sequencer raises WPH in phase A, from a write enable latched while CLK was low, so that WPH cannot glitch at the rising edge. tolrow_wpulse starts the self-timed write wordline pulse (WEN) and the assist window (AST) once a replica of the slowest predecode path and a dummy write column have settled, and ends the pulse at least 1 ns before the next rising edge. During the window the selected row's VL1 and the write bitlines of the 0s sit on the VLW rail. After the window VLW returns to VSS and takes VL1 and the 0 bitlines with it. In the low half (phase B) the read wordline is raised until the next rising edge.

| Pin | Direction | Function |
|---|---|---|
| CLK | in | clock, 100 MHz |
| RST_N | in | asynchronous reset, low active; the macro resets into standby |
| WE, WA[3:0], WD[15:0] | in | write command, row and word |
| RE, RA[3:0] | in | read command and row |
| STBY | in | standby request |
| RD[15:0] | out | read data, registered at the edge that ends the read |
| COLL | out | the read of the previous cycle addressed the row being written and was not served |
| READY | out | commands are served |

A read of the row written in the same cycle is not served: its wordline stays low, RD keeps its last value and COLL is high with that result. When STBY is first seen high, the command registered at that edge is still served and READY falls, and SBY (the macro's standby control) rises one edge later. When STBY is seen low, SBY falls and READY rises at that same edge, so the command registered at the next edge is served. Commands registered while READY is low are ignored.

## Files

| Path | Contents |
|---|---|
| xschem/ | leaf cells: bitcell, foot controller, write pulse, write driver, read sense, row decoder |
| spice/ | tolrow_row, tolrow_array and tolrow_macro, hand-written |
| layout/ | the Magic script of the row and the script that renders its picture |
| rtl/ | the sequencer |
| model/ | the Python model, its block simulations, its bench and its tables |
| benches/ | ngspice decks, the scripts that type out the generated ones, and the bit-error counter |
| tests/ | tests of the project's own scripts; tests/seq holds the sequencer's testbench and reset test, tests/cases the generated bench vectors and tests/faults the planted faults |
| doc/ | the design review table, the model's description (model.md), design notes and the picture of the drawn row |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
