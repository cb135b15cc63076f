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

Every figure below comes from the schematic (leaf cells netlisted from xschem, the row, array and macro as SPICE with estimated wire loads), as it stood before the bitcell and the foot controller were drawn. Each comes from the `signoff run` of signoff/tolrow.toml that .ci/run makes (report in build/signoff/tolrow/report.json, table in build/signoff/tolrow/spec/table.md); the same figures are printed by `signoff sim signoff/tolrow.toml BENCH --corner CORNER`, the mismatch rows with `--samples 50 --at vdd=1.6`.

| Row | Limit | Result | Where | Status |
|---|---|---|---|---|
| Whole macro, bit errors (`function_typ`, `function`) | 0 | 0 at every corner | macro bench, tt, ss_cold, ff_cold, fs_cold, sf_hot | met |
| Wake-up from settled standby, bit errors (own row) | 0 | 0 | wake bench at every corner; the feet start at 225 mV (tt) to 307 mV (ff_cold) | met |
| Supply current, both ports at 100 MHz | 450 uA | 367 uA | macro bench, tt | met |
| Read access, RWL to SO | 2.5 ns | 0.46 ns worst | read bench, ss_cold | met |
| Write, WWL to 90 % or 10 % | 2.5 ns | 1.35 ns (tt), 0.92 ns (ff_cold), 1.86 ns (sf_hot), 2.48 ns (fs_cold), 2.66 ns (ss_cold) | write bench | missed at ss_cold |
| Hold margin at 1.6 V, mean - 4 sigma | 60 mV | 350 mV worst (sf_hot: mean 377 mV, sigma 6.8 mV); the stored 0 is the smaller margin | hold bench, 50 samples a corner | met |
| Hold margin at 1.5 V, every sample (stretch) | 0 mV | 331 mV lowest | hold bench, sf_hot | met |
| Write margin at 1.6 V, mean - 4 sigma | 100 mV | 166 (tt), 126 (ff_cold), 339 (sf_hot), -18 mV (ss_cold); at fs_cold 3 of 50 samples never completed the write, so no mean is formed | wmargin bench, 50 samples a corner | missed at ss_cold and fs_cold |
| Standby leakage against grounded feet | 0.5 | 0.686 (all ones), 0.143 (all zeros), 0.173 (checkerboard) | leak bench, ff_cold, 85 C, 1.95 V | missed |
| Standby array leakage at 1.8 V (stretch) | 30 nA | 11.8 nA | leak bench, ff_cold, 85 C | met |
| Write pulse gap before the edge (own row) | 1 ns | 0.75 ns (ss_cold), 0.89 ns (sf_hot) | write bench | missed |
| VLW and VL1 at rest after a one-0 word (own rows) | 50 mV | 32 mV worst (VL1, ss_cold) | write bench | met |
| Precharge from parked or read level (own rows) | 3 ns | 0.59 ns worst | read bench, ss_cold | met |
| Write wordline high for twice the write time | 2 x t_write | 2.35 ns against 2.70 ns (tt), 3.27 ns against 3.72 ns (sf_hot) | write bench | missed, listed as `write_pulse_width` |

The model, the sequencer's own bench, reset test and flow, and the planted circuit and logic faults are not built yet. signoff/pending lists them with every missed row and its figure. The design notes in doc/notes give the cause of each miss. The write of a 1 through the single access device sets both the write time and the write margin at the slow-NMOS corners (doc/notes/write-inequality.md).

CI wall time: 2,898 s (48 minutes) for the last full run of .ci/run on a clean clone with an empty HOME, on 8 cores with five jobs, over the 30 minutes aimed at. The write-margin bench takes about 35 s a sample and 250 samples, the largest share.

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

The row_write bench (benches/row_write.sp, typed out by benches/row_write_deck.py) writes the words of the write bench into the drawn row alone, with each write bitline loaded by 15 more drawn rows that hold the inverse of the one 1 word. WWL, SEL, SBY, VLW and each WBL are driven by copies of the output stages of their real drivers, whose gates switch at the times measured in the write bench at ss_cold. Those times serve every corner, so at tt, ff_cold and sf_hot the slowest write is a 0 that waits for the ss_cold assist window to close, and the figure is pessimistic there. At ss_cold the bench gives 3.528 ns and the write bench on the extracted bitcell 3.529 ns. At fs_cold the bench gives 3.33 ns against the write bench's 3.41 ns, because the real write pulse there ends earlier and the written 1 reaches 90 % through P11 after it.

A planted fault (tests/faults/foot_drain_on_vss.patch) drops the shared drain of the foot's ground and assist switches onto the VSS track, and LVS catches it.

### Extracted figures

| Figure | Schematic | Extracted | Run |
|---|---|---|---|
| Write time, tt | 1.352 ns | 1.346 ns | write bench, tt (`make pex`, build/sim_pex) |
| Read access, tt | 0.256 ns | 0.434 ns | read bench, tt (`make pex`; schematic with `--schematic`) |
| Precharge, tt | 0.322 ns | 0.510 ns | read bench, tt, as above |
| Write time, ss_cold | 2.66 ns | 3.53 ns | write bench, ss_cold |
| Write time, fs_cold | 2.48 ns | 3.41 ns | write bench, fs_cold |
| Write pulse gap, ss_cold | 0.75 ns | 0.72 ns | write bench, ss_cold |
| VL1 at rest, ss_cold | 32 mV | 40 mV | write bench, ss_cold |
| Row write time | not simulated | 1.97 ns (tt), 3.53 ns (ss_cold), 1.97 ns (ff_cold), 3.33 ns (fs_cold), 1.88 ns (sf_hot) | row_write bench, `signoff run signoff/tolrow_row.toml` |
| Standby leakage against grounded feet, all ones | 0.686 | 0.676 | leak bench, ff_cold, 85 C, 1.95 V |
| Same, all zeros | 0.143 | 0.143 | as above |
| Same, checkerboard | 0.173 | 0.172 | as above |
| Standby array leakage at 1.8 V | 11.8 nA | 11.8 nA | leak bench, ff_cold, 85 C |

The extracted write and read figures come from `signoff sim signoff/tolrow.toml write read --corner CORNER`, the leakage from `signoff sim signoff/tolrow.toml leak --corner ff_cold -j 1`, both with the extracted bitcell and foot controller and the rest of the macro on its schematics. The schematic read and precharge figures at tt come from the read bench with `--schematic`, the other schematic figures from the CI run behind the Results table. The drawn cell writes a 1 more slowly at the slow-NMOS corners, because its wiring on B and A lengthens the stall of node A (doc/notes/drawn-cell-write-time.md). The read bitline carries about 0.85 fF of extracted wiring from every cell on top of the array's estimated 8 fF, which slows the read and the precharge at tt by 60 % to 70 %.

## Use

The tools come with the machine image: ngspice 45 with the d_cosim code model for Icarus Verilog (ivlng), xschem, Icarus Verilog, the SKY130 kit under `PDK_ROOT` (default /opt/pdk), and `signoff`, the project's sign-off command. Python 3 with pytest runs the tests. On a fresh machine,

    make typ
    make test

build the leaf netlists and the sequencer, then run the main job and the tests. `make typ` runs the whole macro on transistors with the sequencer at 1.8 V and 27 C: both ports carry the checkerboard and its inverse, a word of its own in every row, a collision and a standby interval before the last reads. It prints `bit_errors` and `idd_ua`. Other targets:

| Target | What it runs |
|---|---|
| `make mc VDD=1.6` | hold and write margins, 50 mismatch samples with fixed seeds at each corner |
| `make signoff` | `signoff run` on signoff/tolrow.toml |
| `make generated` | types out the array and macro netlists, the generated decks and the macro bench vectors again |
| `make layout` | draws the bitcell, the foot controller and the row into build/layout |
| `make picture` | renders doc/tolrow_row.png from the drawn row |
| `make pex` | signs off the drawn row (DRC, LVS, extraction, row_write at five corners, the layout fault), then runs the write and read benches at tt on the extracted cells |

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
| spice/ | tolrow_row (hand-written); tolrow_array and tolrow_macro, typed out by spice/generate.py |
| layout/ | the Magic script of the row and the script that renders its picture |
| rtl/ | the sequencer |
| benches/ | ngspice decks, the scripts that type out the generated ones, and the bit-error counter |
| tests/ | tests of the project's own scripts; tests/cases holds the generated bench vectors and tests/faults the planted faults |
| doc/ | the design review table, design notes and the picture of the drawn row |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
