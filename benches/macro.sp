* tolrow macro with its sequencer, both ports through standby and wake-up

.include $ROOT/spice/tolrow_row.spice
.include $ROOT/spice/tolrow_array.spice
.include $ROOT/spice/tolrow_macro.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/benches/tolrow_harness.inc
.include $ROOT/tests/cases/macro_timing.inc

* commands and clock
asource [ CLK RST_N STBY WE WA3 WA2 WA1 WA0 WD15 WD14 WD13 WD12 WD11 WD10 WD9 WD8 WD7 WD6 WD5 WD4
+ WD3 WD2 WD1 WD0 RE RA3 RA2 RA1 RA0 ] vectors
.model vectors d_source(input_file="$ROOT/tests/cases/macro_vectors.txt")

* standby and precharge controls
xbuf_pre_b PRE_B_L 0 0 VDDL VDDL PRE_B sky130_fd_sc_hd__buf_2
xbuf_sby SBY_L 0 0 VDDL VDDL SBY sky130_fd_sc_hd__buf_2

* the sparse solver takes half as long again on this matrix
.option klu

.control
save vdd#branch
* XSPICE cuts trtol to 1 when any code model is present. The analog default of 7 halves the
* time steps, and moves idd_ua by about 1 %.
set xtrtol=7
tran 100p $&t_stop
eprvcd CLK READY COLL RD15 RD14 RD13 RD12 RD11 RD10 RD9 RD8 RD7 RD6 RD5 RD4 RD3 RD2 RD1 RD0 > macro.vcd

* supply current over the cycles with both ports busy
meas tran idd_avg avg vdd#branch from=$&t_busy_start to=$&t_busy_stop
let idd = -idd_avg * 1e6
echo "idd_ua = $&idd"
.endc
.end
