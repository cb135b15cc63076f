* tolrow hold margin, one row in standby
.include $ROOT/spice/tolrow_row.spice

vdd VDD 0 {vdd}

vsby SBYS 0 {vdd}
rsby SBYS SBY 2k
rsel SEL 0 2k
rvlw VLW 0 500
rwwl WWL 0 2k
rrwl RWL 0 2k
.param rpark=2k
rw0 WBL0 VDD {rpark}
rw1 WBL1 VDD {rpark}
rw2 WBL2 VDD {rpark}
rw3 WBL3 VDD {rpark}
rw4 WBL4 VDD {rpark}
rw5 WBL5 VDD {rpark}
rw6 WBL6 VDD {rpark}
rw7 WBL7 VDD {rpark}
rw8 WBL8 VDD {rpark}
rw9 WBL9 VDD {rpark}
rw10 WBL10 VDD {rpark}
rw11 WBL11 VDD {rpark}
rw12 WBL12 VDD {rpark}
rw13 WBL13 VDD {rpark}
rw14 WBL14 VDD {rpark}
rw15 WBL15 VDD {rpark}
rr0 RBL0 0 {rpark}
rr1 RBL1 0 {rpark}
rr2 RBL2 0 {rpark}
rr3 RBL3 0 {rpark}
rr4 RBL4 0 {rpark}
rr5 RBL5 0 {rpark}
rr6 RBL6 0 {rpark}
rr7 RBL7 0 {rpark}
rr8 RBL8 0 {rpark}
rr9 RBL9 0 {rpark}
rr10 RBL10 0 {rpark}
rr11 RBL11 0 {rpark}
rr12 RBL12 0 {rpark}
rr13 RBL13 0 {rpark}
rr14 RBL14 0 {rpark}
rr15 RBL15 0 {rpark}

xrow WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15
+ WWL RWL SEL SBY VLW VDD 0 tolrow_row

vna xrow.xbit7.a 0 0

.nodeset v(xrow.xbit0.a)=0 v(xrow.xbit1.a)={vdd} v(xrow.xbit2.a)=0 v(xrow.xbit3.a)={vdd}
.nodeset v(xrow.xbit4.a)=0 v(xrow.xbit5.a)={vdd} v(xrow.xbit6.a)=0 v(xrow.xbit8.a)=0
.nodeset v(xrow.xbit9.a)={vdd} v(xrow.xbit10.a)=0 v(xrow.xbit11.a)={vdd} v(xrow.xbit12.a)=0
.nodeset v(xrow.xbit13.a)={vdd} v(xrow.xbit14.a)=0 v(xrow.xbit15.a)={vdd}
.option gmin=1e-15
.csparam vsup={vdd}

.control
save i(vna) v(xrow.vl1) v(xrow.vl2) v(xrow.xbit7.b) v(xrow.xbit0.a) v(xrow.xbit1.a)
let top = vsup + 0.02
dc vna -0.05 $&top 2m
meas dc a_zero when i(vna)=0 cross=1
meas dc a_flip when i(vna)=0 cross=2
meas dc a_one when i(vna)=0 cross=3
meas dc feet find v(xrow.vl1) when i(vna)=0 cross=1
meas dc feet_one find v(xrow.vl1) when i(vna)=0 cross=3
meas dc feet_flip find v(xrow.vl1) when i(vna)=0 cross=2
meas dc vl1max max v(xrow.vl1)
wrdata /tmp/hold/ncurve.txt i(vna) v(xrow.vl1) v(xrow.vl2) v(xrow.xbit7.b) v(xrow.xbit0.a) v(xrow.xbit1.a)
.endc
.end
