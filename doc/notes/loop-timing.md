# Loop timing between the sequencer and the macro

Every macro input is launched by tolrow_seq from CLK, and the sense outputs SO come back into its read-data register RD. The flow checks each of these loop paths against delays measured on the transistor macro, and the macro benches take the routed sequencer's delays into their bridges, so that both sides of the loop see the other's real timing.

## Flow

flow/run.sh takes tolrow_seq through the kit's stock OpenROAD flow for sky130hd ($FLOW_HOME, flow/config.mk, OR_SEED 7, two cores) into build/flow, and times the routed design (6_final.odb with its extracted SPEF) once per Liberty corner, each with only its own Liberty loaded (flow/judge.tcl). The slow corner is ss_n40C_1v60, which is slower than ss_100C_1v60 on this design at 1.6 V: on the layout of a first run with estimated macro delays, flow/judge.tcl gave a worst setup slack of 0.198 ns with the first and 0.211 ns with the second. The fast corner is ff_n40C_1v95. A derate of 5 % (early 0.95, late 1.05) is set on cells and nets in flow/tolrow_seq.sdc, so the flow repairs with it as well. The derate actually applied is read back from the worst register-to-macro path, timed with and without it.

Placement is not timing driven (GPL_TIMING_DRIVEN = 0), so a change of the macro's delays changes the layout only where it makes repair_timing act. The clock tree is built without its non-default rule, because repair_timing after the tree stopped with ODB-0445.

| Figure | Value | Limit |
|---|---|---|
| Setup slack, worst of slow and fast | 0.462 ns (slow, WPH) | 0 ns |
| Hold slack, worst of slow and fast | 0.210 ns (fast) | 0 ns |
| Detailed route violations | 0 | 0 |
| Derate applied | 5.000 % | 5 % |
| Wall time of the flow, two cores | 89 s | |

These come from `signoff sim signoff/tolrow.toml flow --out build/sim_flow -j 2`, which runs flow/run.sh (judged reports in build/flow/judge). The same flow run by hand took 70 s, and gave the same figures and the same output delays.

## Macro delays

The macro bench prints the delays that the constraints need, measured at half the supply between the macro's pins and its internal nets, on the edge at 360 ns where row 8 is written after row 7 and row 7 is read after row 15. The maxima are taken at ss_cold and the minima at ff_cold. flow/loop_delays.py writes them into flow/loop_delays.tcl, which the SDC sources. The runs were `signoff sim signoff/tolrow.toml macro --corner ss_cold --out build/meas_ss_cold -j 1` and the same at ff_cold (`make loop-delays`), on the schematics with the extracted bitcell and foot controller.

| Delay | From | To | ss_cold (ns) | ff_cold (ns) |
|---|---|---|---|---|
| Write decode | WROW | predecode output (DH_B, DL_B) | 0.520 | 0.195 |
| Write data | WDATA | write bitline | 0.794 | 0.343 |
| Pulse start | WPH rise | WEN rise | 2.121 | 0.808 |
| Pulse end | WPH rise | write wordline fall | 7.210 | 3.483 |
| Read decode | RROW | predecode output | 0.398 | 0.179 |
| Read wordline | RPH rise | read wordline rise | 0.638 | 0.281 |
| Wordline and sense | RPH rise | SO | 1.383 | 0.554 |
| Wordline off | RPH fall | read wordline fall | 0.718 | 0.339 |
| Precharge to SO | PRE_B fall | SO | 1.047 | 0.441 |
| Standby buffer | SBY | internal standby net | 1.167 | 0.371 |

Each figure comes from one transition of one pin, and the decode figures take the slower of the two predecode halves.

## Budgets

Each loop path is referred to the clock's arrival at the macro pin that uses it (-reference_pin in the SDC), so that the delay of WPH, RPH and PRE_B themselves is part of the check. The slacks are those of the routed design with the derate, from the slow corner for setup and the fast corner for hold.

| Path | Edge | Requirement | Setup slack (ns) | Hold slack (ns) |
|---|---|---|---|---|
| WROW | WPH rise | decoded before WEN rises: within 2.121 - 0.520 ns of WPH; unchanged at the decoder until 7.210 ns after the previous WPH | 0.897 | 3.159 |
| WDATA | WPH rise | on the bitlines before WEN rises: within 2.121 - 0.794 ns of WPH; held as WROW | 0.627 | 3.298 |
| WPH | rising edge | the wordline below 10 % 1 ns before the next edge: rise within 10 - 1 - 7.210 ns | 0.462 | 0.419 |
| RROW | RPH rise (falling edge) | decoded before RPH rises; unchanged until 0.718 - 0.179 ns after RPH falls | 1.927 | 0.402 |
| SO into RD | RPH rise, RD at the rising edge | valid 1.383 ns after RPH rises; held until 0.441 ns after PRE_B falls | 1.104 | 0.735 |
| PRE_B | rising edge | precharge on 1.047 ns before the falling edge | 1.747 | 0.365 |
| SBY | rising edge | through its buffer before the next edge; after the last read wordline is off | 5.213 | 0.232 |

The hold checks of RROW and SBY take the read wordline's fall at ss_cold against the fastest decode at ff_cold, which is pessimistic and is why the routed RROW carries hold buffers (4.27 ns clock to output at the slow corner). The gating latch behind WPH opens at the falling edge while the AND gate holds WPH low, so its transparent path to WPH is false and its clock gating check times it instead. The NAND gate that opens the latch on CLK or RST_N has no clock gating check on RST_N, which only holds the latch open with a 0 on its input.

## Delays in the benches

flow/seq_delays.py reads the judged reports and writes benches/seq_delays.inc (`make seq-delays`). Each group of outputs takes its slowest pin at the slow and typical corners and its fastest at the fast corner, with rise and fall apart. The harness chooses the figures from the supply: the 1.6 V corners take the slow ones, 1.95 V the fast ones and 1.8 V the typical (tt_025C_1v80). Each output then passes an XSPICE d_buffer with those delays before its dac_bridge.

The d_cosim instance keeps its own 100 ps, because 1 ps gave time reversal errors in the Icarus shim, and those 100 ps are taken off each figure. The bridge and the sky130_fd_sc_hd__buf_2 on the logic supply add about 0.1 ns more to every output, the loop's inputs as well as WPH, RPH and PRE_B.

| Bench | Corner | bit_errors | idd_ua |
|---|---|---|---|
| macro | tt | 0 | 517.4 |
| macro | ss_cold | 0 | 472.3 |
| macro | ff_cold | 0 | 551.3 |
| wake | tt | 0 | not printed |

These come from `signoff sim signoff/tolrow.toml macro --corner tt --out build/m_tt -j 1`, the same at ss_cold and ff_cold (build/m_ss_cold, build/m_ff_cold) and `signoff sim signoff/tolrow.toml wake --corner tt --out build/w_tt -j 1`, on the schematics with the extracted bitcell and foot controller. The macro's own delays in these runs differ from the measuring runs by up to 26 ps (read decode 0.412 ns and wordline and sense 1.409 ns at ss_cold, read decode 0.175 ns at ff_cold), because the inputs now arrive at other times. Every loop path has more slack than that.

The wake bench holds the macro in standby through its operating point with a power-on pulse that falls at 0.4 ns, and the sequencer's reset now reaches SBY only after SBY's routed delay (1.63 ns at tt). SBY therefore dips to 86.7 mV before it rises, and the macro leaves standby for about 1.5 ns at the start of the run. The feet at time zero (228.6 mV) and the bit errors are not affected, but the pulse must outlast that delay for the run to stay in standby until its wake-up edge.
