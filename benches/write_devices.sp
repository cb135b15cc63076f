* tolrow write devices of the bitcell at the ceiling of a written 1

* sizes as in xschem/tolrow_bitcell.sch

vdd VDD 0 {vdd}
vss VSS 0 0

* M13 passing a 1 with its wordline at VDD and 100 mV below, drawing 0.1 uA x W/L from node A
vfull FULL 0 {vdd}
vlow LOW 0 {vdd - 0.1}
xm13 VDD FULL A VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm13l VDD LOW AL VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
iceiling A 0 2u
iceilingl AL 0 2u

* M12 and P12 with their gates at a ceiling and their drains at half the supply
vceiling CEIL 0 0
vmid MID 0 {vdd / 2}
vn MID DN 0
vp DP MID 0
xm12 DN CEIL VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp12 DP CEIL VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* gates on node B while it is high, M11 with its drain at the ceiling and P11 off
xm11 CEIL FULL VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp11 CEIL FULL VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* the M12 and P12 inverter, for the trip point of node B
vin IN 0 0
xm12t B IN VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp12t B IN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.csparam vsup={vdd}

.control
dc vin 0 $&vsup 1m
meas dc vm_b when v(B)=v(IN)
set trip = $&vm_b

op
set top = $&v(A)
set top_low = $&v(AL)
let vt_m13_mv = 1e3*@m.xm13.msky130_fd_pr__nfet_01v8[vth]
let vt_m13_low_mv = 1e3*@m.xm13l.msky130_fd_pr__nfet_01v8[vth]

* M12 with its gate at each ceiling
alter vceiling dc = $top
op
let vt_m12_mv = 1e3*@m.xm12.msky130_fd_pr__nfet_01v8[vth]
let i_m12_ua = 1e6*i(vn)
let i_p12_ua = 1e6*i(vp)
let cgg_m11_ff = 1e15*@m.xm11.msky130_fd_pr__nfet_01v8[cgg]
let cgg_p11_ff = 1e15*@m.xp11.msky130_fd_pr__pfet_01v8[cgg]
alter vceiling dc = $top_low
op
let i_m12_low_ua = 1e6*i(vn)

let ceiling_mv = 1e3*$top
let ceiling_low_mv = 1e3*$top_low
let vm_b_mv = 1e3*$trip
let ceiling_margin_mv = ceiling_low_mv - vm_b_mv
print ceiling_mv ceiling_low_mv op1.vt_m13_mv op1.vt_m13_low_mv op2.vt_m12_mv vm_b_mv op2.i_m12_ua op2.i_p12_ua i_m12_low_ua op2.cgg_m11_ff op2.cgg_p11_ff ceiling_margin_mv
.endc
.end
