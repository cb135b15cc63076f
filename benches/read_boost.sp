* read access of one column with the published read boost on the accessed cells, a measurement only
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/tolrow_row.spice

* the bitcell's schematic sizes with the read stack on its own foot VRD and the B-side load P12 on
* its own rail VH. M12 stays on the row's VL2: with this cell's wide M12 and weak P12 a VL2 at -0.6 V
* turns M12 on in the cell that holds B high and flips it.
.subckt tolrow_bitcell_boost WBL WWL RBL RWL VL1 VL2 VRD VH VDD VSS
XM13 WBL WWL A VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM11 A B VL1 VSS sky130_fd_pr__nfet_01v8 L=2 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP11 A B VDD VDD sky130_fd_pr__pfet_01v8 L=0.3 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM12 B A VL2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
XP12 B A VH VDD sky130_fd_pr__pfet_01v8 L=1 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM14 RBL RWL RS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM15 RS B VRD VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends tolrow_bitcell_boost

.param boost=1

Vdd VDD 0 {vdd}
Vss VSS 0 0

* stimulus through kit buffers, 100 ps edges, clock edges at 5, 15, 25 and 35 ns
Vsby SBY_IN 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
Vpre PRE_IN 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 10n 0 10.1n {vdd} 15n {vdd} 15.1n 0 20n 0 20.1n {vdd}
+ 25n {vdd} 25.1n 0 30n 0 30.1n {vdd} 35n {vdd} 35.1n 0)
Vph PH_IN 0 pwl(0 0 20n 0 20.1n {vdd} 25n {vdd} 25.1n 0 30n 0 30.1n {vdd} 35n {vdd} 35.1n 0)
Vadr ADR_IN 0 pwl(0 {vdd} 15n {vdd} 15.1n 0)
Xbsby SBY_IN VSS VSS VDD VDD SBY sky130_fd_sc_hd__buf_2
Xbpre PRE_IN VSS VSS VDD VDD PRE_B sky130_fd_sc_hd__buf_2
Xbph PH_IN VSS VSS VDD VDD PH sky130_fd_sc_hd__buf_2
Xba3 ADR_IN VSS VSS VDD VDD A3 sky130_fd_sc_hd__buf_2
Xba2 ADR_IN VSS VSS VDD VDD A2 sky130_fd_sc_hd__buf_2
Xba1 ADR_IN VSS VSS VDD VDD A1 sky130_fd_sc_hd__buf_2
Xba0 ADR_IN VSS VSS VDD VDD A0 sky130_fd_sc_hd__buf_2

* the other 14 columns on PRE_B and SBY, gates from the sense sizes and 48 um of metal1
cpre PRE_B VSS 66f
csby SBY VSS 14f

* read decoder, row 0 selected from the second cycle
Xdec A3 A2 A1 A0 PH SBY SEL15 SEL14 SEL13 SEL12 SEL11 SEL10 SEL9 SEL8 SEL7 SEL6 SEL5 SEL4 SEL3 SEL2 SEL1 SEL0
+ RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 VDD VSS tolrow_rowdec

* row 0: its foot controller, the two read cells with the published read port and load rail, 14 drawn cells
xfoot VSS SBY VSS VL1 VL2 VDD VSS tolrow_foot
xb0 WBLZ VSS RBLZ RWL0 VL1 VL2 VRD VH VDD VSS tolrow_bitcell_boost
xb1 WBLO VSS RBLO RWL0 VL1 VL2 VRD VH VDD VSS tolrow_bitcell_boost
xbit2 VDD VSS VDD RWL0 VL1 VL2 VDD VSS tolrow_bitcell
xbit3 VDD VSS VDD RWL0 VL1 VL2 VDD VSS tolrow_bitcell
xbit4 VDD VSS VDD RWL0 VL1 VL2 VDD VSS tolrow_bitcell
xbit5 VDD VSS VDD RWL0 VL1 VL2 VDD VSS tolrow_bitcell
xbit6 VDD VSS VDD RWL0 VL1 VL2 VDD VSS tolrow_bitcell
xbit7 VDD VSS VDD RWL0 VL1 VL2 VDD VSS tolrow_bitcell
xbit8 VDD VSS VDD RWL0 VL1 VL2 VDD VSS tolrow_bitcell
xbit9 VDD VSS VDD RWL0 VL1 VL2 VDD VSS tolrow_bitcell
xbit10 VDD VSS VDD RWL0 VL1 VL2 VDD VSS tolrow_bitcell
xbit11 VDD VSS VDD RWL0 VL1 VL2 VDD VSS tolrow_bitcell
xbit12 VDD VSS VDD RWL0 VL1 VL2 VDD VSS tolrow_bitcell
xbit13 VDD VSS VDD RWL0 VL1 VL2 VDD VSS tolrow_bitcell
xbit14 VDD VSS VDD RWL0 VL1 VL2 VDD VSS tolrow_bitcell
xbit15 VDD VSS VDD RWL0 VL1 VL2 VDD VSS tolrow_bitcell

* boost rails of the read cells: the read foot follows RWL0 down to -0.6 V, as the published read
* phase switches it with the wordline, and the load rail is 0.3 V over the supply once row 0 is selected.
* A read foot that goes low before RWL rises opens M14 from its source and drains the precharged bitline.
Brd VRD 0 v = {-0.6*boost/vdd}*v(RWL0)
Vh VH 0 pwl(0 {vdd} 16n {vdd} 16.1n {vdd+0.3*boost})

* rows 1 to 15, holding the adverse data with grounded feet
Xz1 WBLZ VSS RBLZ RWL1 VSS VSS VDD VSS tolrow_bitcell
Xz2 WBLZ VSS RBLZ RWL2 VSS VSS VDD VSS tolrow_bitcell
Xz3 WBLZ VSS RBLZ RWL3 VSS VSS VDD VSS tolrow_bitcell
Xz4 WBLZ VSS RBLZ RWL4 VSS VSS VDD VSS tolrow_bitcell
Xz5 WBLZ VSS RBLZ RWL5 VSS VSS VDD VSS tolrow_bitcell
Xz6 WBLZ VSS RBLZ RWL6 VSS VSS VDD VSS tolrow_bitcell
Xz7 WBLZ VSS RBLZ RWL7 VSS VSS VDD VSS tolrow_bitcell
Xz8 WBLZ VSS RBLZ RWL8 VSS VSS VDD VSS tolrow_bitcell
Xz9 WBLZ VSS RBLZ RWL9 VSS VSS VDD VSS tolrow_bitcell
Xz10 WBLZ VSS RBLZ RWL10 VSS VSS VDD VSS tolrow_bitcell
Xz11 WBLZ VSS RBLZ RWL11 VSS VSS VDD VSS tolrow_bitcell
Xz12 WBLZ VSS RBLZ RWL12 VSS VSS VDD VSS tolrow_bitcell
Xz13 WBLZ VSS RBLZ RWL13 VSS VSS VDD VSS tolrow_bitcell
Xz14 WBLZ VSS RBLZ RWL14 VSS VSS VDD VSS tolrow_bitcell
Xz15 WBLZ VSS RBLZ RWL15 VSS VSS VDD VSS tolrow_bitcell
Xo1 WBLO VSS RBLO RWL1 VSS VSS VDD VSS tolrow_bitcell
Xo2 WBLO VSS RBLO RWL2 VSS VSS VDD VSS tolrow_bitcell
Xo3 WBLO VSS RBLO RWL3 VSS VSS VDD VSS tolrow_bitcell
Xo4 WBLO VSS RBLO RWL4 VSS VSS VDD VSS tolrow_bitcell
Xo5 WBLO VSS RBLO RWL5 VSS VSS VDD VSS tolrow_bitcell
Xo6 WBLO VSS RBLO RWL6 VSS VSS VDD VSS tolrow_bitcell
Xo7 WBLO VSS RBLO RWL7 VSS VSS VDD VSS tolrow_bitcell
Xo8 WBLO VSS RBLO RWL8 VSS VSS VDD VSS tolrow_bitcell
Xo9 WBLO VSS RBLO RWL9 VSS VSS VDD VSS tolrow_bitcell
Xo10 WBLO VSS RBLO RWL10 VSS VSS VDD VSS tolrow_bitcell
Xo11 WBLO VSS RBLO RWL11 VSS VSS VDD VSS tolrow_bitcell
Xo12 WBLO VSS RBLO RWL12 VSS VSS VDD VSS tolrow_bitcell
Xo13 WBLO VSS RBLO RWL13 VSS VSS VDD VSS tolrow_bitcell
Xo14 WBLO VSS RBLO RWL14 VSS VSS VDD VSS tolrow_bitcell
Xo15 WBLO VSS RBLO RWL15 VSS VSS VDD VSS tolrow_bitcell

* write bitlines hold the last word written into each column
rwblz WBLZ VDD 1
rwblo WBLO VSS 1

* bitline spine, 10 um of metal2 from the array to the sense at 0.12 fF/um; the drawn cells carry
* the bitline across the column
crblz RBLZ VSS 1.2f
crblo RBLO VSS 1.2f

Xsz PRE_B SBY RBLZ SOZ VDD VSS tolrow_rsense
Xso PRE_B SBY RBLO SOO VDD VSS tolrow_rsense

* sense outputs into their buffers, 20 um of wire each, buffer loaded by the register input
csoz SOZ VSS 2f
csoo SOO VSS 2f
Xbz SOZ VSS VSS VDD VDD RDZ sky130_fd_sc_hd__buf_2
Xbo SOO VSS VSS VDD VDD RDO sky130_fd_sc_hd__buf_2
crdz RDZ VSS 5f
crdo RDO VSS 5f

* stored data, rows 1 to 15 opposite to row 0 in each column
.ic v(RBLZ)=0 v(RBLO)=0
.ic v(xb0.a)=0 v(xb0.b)={vdd} v(xb1.a)={vdd} v(xb1.b)=0
.ic v(xz1.a)={vdd} v(xz1.b)=0 v(xz2.a)={vdd} v(xz2.b)=0 v(xz3.a)={vdd} v(xz3.b)=0
.ic v(xz4.a)={vdd} v(xz4.b)=0 v(xz5.a)={vdd} v(xz5.b)=0 v(xz6.a)={vdd} v(xz6.b)=0
.ic v(xz7.a)={vdd} v(xz7.b)=0 v(xz8.a)={vdd} v(xz8.b)=0 v(xz9.a)={vdd} v(xz9.b)=0
.ic v(xz10.a)={vdd} v(xz10.b)=0 v(xz11.a)={vdd} v(xz11.b)=0 v(xz12.a)={vdd} v(xz12.b)=0
.ic v(xz13.a)={vdd} v(xz13.b)=0 v(xz14.a)={vdd} v(xz14.b)=0 v(xz15.a)={vdd} v(xz15.b)=0
.ic v(xo1.a)=0 v(xo1.b)={vdd} v(xo2.a)=0 v(xo2.b)={vdd} v(xo3.a)=0 v(xo3.b)={vdd}
.ic v(xo4.a)=0 v(xo4.b)={vdd} v(xo5.a)=0 v(xo5.b)={vdd} v(xo6.a)=0 v(xo6.b)={vdd}
.ic v(xo7.a)=0 v(xo7.b)={vdd} v(xo8.a)=0 v(xo8.b)={vdd} v(xo9.a)=0 v(xo9.b)={vdd}
.ic v(xo10.a)=0 v(xo10.b)={vdd} v(xo11.a)=0 v(xo11.b)={vdd} v(xo12.a)=0 v(xo12.b)={vdd}
.ic v(xo13.a)=0 v(xo13.b)={vdd} v(xo14.a)=0 v(xo14.b)={vdd} v(xo15.a)=0 v(xo15.b)={vdd}

.csparam vsup={vdd}
.save v(PRE_B) v(RWL0) v(VRD) v(VH) v(xb0.b) v(RBLZ) v(RBLO) v(SOZ) v(SOO)
.tran 10p 40n

.control
run
let half = vsup/2
let full = 0.95*vsup

* precharge from the parked level at wake-up, and after each read of the 0
meas tran pre_z_s trig v(PRE_B) val=half td=4n fall=1 targ v(RBLZ) val=full td=4n rise=1
meas tran pre_o_s trig v(PRE_B) val=half td=4n fall=1 targ v(RBLO) val=full td=4n rise=1
meas tran rec_1_s trig v(PRE_B) val=half td=24n fall=1 targ v(RBLZ) val=full td=24n rise=1
meas tran rec_2_s trig v(PRE_B) val=half td=34n fall=1 targ v(RBLZ) val=full td=34n rise=1

* access, both reads of the 0
meas tran acc_1_s trig v(RWL0) val=half td=15n rise=1 targ v(SOZ) val=half td=15n fall=1
meas tran acc_2_s trig v(RWL0) val=half td=25n rise=1 targ v(SOZ) val=half td=25n fall=1

* node B of the cell that reads a 0, lifted by its load rail
meas tran b_read_v find v(xb0.b) at=20n

* the 1 must hold through both reads
meas tran so_one_min min v(SOO) from=20n to=40n
meas tran rbl_one_min min v(RBLO) from=20n to=40n

let t_access = 1e9*(acc_1_s*(acc_1_s ge acc_2_s) + acc_2_s*(acc_2_s gt acc_1_s))
let t_pre = 1e9*(pre_z_s*(pre_z_s ge pre_o_s) + pre_o_s*(pre_o_s gt pre_z_s))
let t_rec = 1e9*(rec_1_s*(rec_1_s ge rec_2_s) + rec_2_s*(rec_2_s gt rec_1_s))
let so_one = 100*so_one_min/vsup
let rbl_one = 100*rbl_one_min/vsup
echo "t_access_ns = $&t_access"
echo "t_precharge_ns = $&t_pre"
echo "t_recharge_ns = $&t_rec"
echo "so_one_min_pct = $&so_one"
echo "b_read_v = $&b_read_v"
echo "rbl_one_min_pct = $&rbl_one"
.endc
.end
