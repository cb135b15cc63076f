* tolrow macro woken from settled standby with a stored pattern

.include $ROOT/spice/tolrow_row.spice
.include $ROOT/spice/tolrow_array.spice
.include $ROOT/spice/tolrow_macro.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/benches/tolrow_harness.inc
.include $ROOT/tests/cases/wake_timing.inc
.include $ROOT/tests/cases/wake_state.inc

* commands and clock
asource [ CLK RST_N STBY WE WA3 WA2 WA1 WA0 WD15 WD14 WD13 WD12 WD11 WD10 WD9 WD8 WD7 WD6 WD5 WD4
+ WD3 WD2 WD1 WD0 RE RA3 RA2 RA1 RA0 ] vectors
.model vectors d_source(input_file="$ROOT/tests/cases/wake_vectors.txt")

* standby and precharge controls
* The cosimulation's outputs are all low in the operating point, so a power-on standby pulse is ORed into SBY
* and PRE_B. It holds the macro in standby for the operating point, which settles the feet, and falls at 4.4 ns,
* after the sequencer's reset has raised SBY and PRE_B through their routed delays (3.5 ns to SBY at 1.6 V).
vpon PON_S 0 pwl(0 {vdd} 4.4n {vdd} 4.5n 0)
rpon PON_S PON 1k
xor_pre_b PRE_B_L PON 0 0 VDDL VDDL PRE_B sky130_fd_sc_hd__or2_2
xor_sby SBY_L PON 0 0 VDDL VDDL SBY sky130_fd_sc_hd__or2_2

* the sparse solver takes half as long again on this matrix
.option klu

.control
save xmacro.xarray.xrow0.vl1 xmacro.xarray.xrow15.vl2 xmacro.sby_i
* XSPICE cuts trtol to 1 when any code model is present. The analog default of 7 halves the
* time steps, and moves idd_ua by about 1 %.
set xtrtol=7
tran 100p $&t_stop
eprvcd CLK READY COLL RD15 RD14 RD13 RD12 RD11 RD10 RD9 RD8 RD7 RD6 RD5 RD4 RD3 RD2 RD1 RD0 > wake.vcd

* feet of the first and last row as the run starts, settled by the operating point
meas tran feet_first find v(xmacro.xarray.xrow0.vl1) at=0
meas tran feet_last find v(xmacro.xarray.xrow15.vl2) at=0
let first_mv = 1000 * feet_first
let last_mv = 1000 * feet_last
echo "feet_first_mv = $&first_mv"
echo "feet_last_mv = $&last_mv"

* the macro stays in standby until the wake-up edge
meas tran sby_min min v(xmacro.sby_i) from=0 to=$&t_wake
let sby_min_mv = 1000 * sby_min
echo "sby_min_mv = $&sby_min_mv"
.endc
.end
