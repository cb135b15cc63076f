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
save vdd#branch VDD WROW3 WROW0 RROW3 WDATA0 WDATA1 WPH RPH PRE_B SBY SO0 xmacro.wen xmacro.wbl0 xmacro.wbl1
save xmacro.wwl8 xmacro.rwl7 xmacro.sby_i xmacro.xwdec.dh_b[2] xmacro.xwdec.dl_b[0] xmacro.xrdec.dh_b[1]
* XSPICE cuts trtol to 1 when any code model is present. The analog default of 7 halves the
* time steps, and moves idd_ua by about 1 %.
set xtrtol=7
tran 100p $&t_stop
eprvcd CLK READY COLL RD15 RD14 RD13 RD12 RD11 RD10 RD9 RD8 RD7 RD6 RD5 RD4 RD3 RD2 RD1 RD0 > macro.vcd

* supply current over the cycles with both ports busy
meas tran idd_avg avg vdd#branch from=$&t_busy_start to=$&t_busy_stop
let idd = -idd_avg * 1e6
echo "idd_ua = $&idd"

* macro delays for the sequencer's loop timing, from the macro's pins at half the supply
* At the edge at 360 ns row 8 is written after row 7 and row 7 is read after row 15, so WROW, WDATA and RROW
* all switch there. The read of row 7 discharges bitline 0, so SO0 toggles after RPH and returns after PRE_B.
let half = 0.5 * v(VDD)[0]
meas tran wdec_hi trig v(WROW3) val=$&half rise=1 td=355n targ v(xmacro.xwdec.dh_b[2]) val=$&half fall=1 td=355n
meas tran wdec_lo trig v(WROW0) val=$&half fall=1 td=355n targ v(xmacro.xwdec.dl_b[0]) val=$&half fall=1 td=355n
meas tran rdec trig v(RROW3) val=$&half fall=1 td=355n targ v(xmacro.xrdec.dh_b[1]) val=$&half fall=1 td=355n
meas tran wdata_one trig v(WDATA0) val=$&half rise=1 td=355n targ v(xmacro.wbl0) val=$&half rise=1 td=355n
meas tran wdata_zero trig v(WDATA1) val=$&half fall=1 td=355n targ v(xmacro.wbl1) val=$&half fall=1 td=355n
meas tran wen trig v(WPH) val=$&half rise=1 td=355n targ v(xmacro.wen) val=$&half rise=1 td=355n
meas tran wwl_off trig v(WPH) val=$&half rise=1 td=355n targ v(xmacro.wwl8) val=$&half fall=1 td=355n
meas tran rwl trig v(RPH) val=$&half rise=1 td=362n targ v(xmacro.rwl7) val=$&half rise=1 td=362n
meas tran rph_so trig v(RPH) val=$&half rise=1 td=362n targ v(SO0) val=$&half cross=1 td=362n
meas tran rwl_off trig v(RPH) val=$&half fall=1 td=368n targ v(xmacro.rwl7) val=$&half fall=1 td=368n
meas tran pre_so trig v(PRE_B) val=$&half fall=1 td=368n targ v(SO0) val=$&half cross=1 td=369.5n
meas tran sby_on trig v(SBY) val=$&half rise=1 td=$&t_sby_on targ v(xmacro.sby_i) val=$&half rise=1 td=$&t_sby_on
meas tran sby_off trig v(SBY) val=$&half fall=1 td=$&t_sby_off targ v(xmacro.sby_i) val=$&half fall=1 td=$&t_sby_off
foreach name wdec_hi wdec_lo rdec wdata_one wdata_zero wen wwl_off rwl rph_so rwl_off pre_so sby_on sby_off
  let loop_ns = 1e9 * $name
  echo "loop_{$name}_ns = $&loop_ns"
end
.endc
.end
