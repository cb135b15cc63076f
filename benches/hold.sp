* tolrow hold margin of one cell in a standby row
.include $ROOT/spice/tolrow_row.spice

vdd VDD 0 {vdd}

* standby controls through 1 kOhm
vhigh HIGH 0 {vdd}
rsby HIGH SBY 1k
rsel SEL 0 1k
rwwl WWL 0 1k
rrwl RWL 0 1k

* parking as in standby: VLW pull-down, write drivers at VDD, read bitlines pulled low
rvlw VLW 0 1k
rw0 WBL0 VDD 2k
rw1 WBL1 VDD 2k
rw2 WBL2 VDD 2k
rw3 WBL3 VDD 2k
rw4 WBL4 VDD 2k
rw5 WBL5 VDD 2k
rw6 WBL6 VDD 2k
rw7 WBL7 VDD 2k
rw8 WBL8 VDD 2k
rw9 WBL9 VDD 2k
rw10 WBL10 VDD 2k
rw11 WBL11 VDD 2k
rw12 WBL12 VDD 2k
rw13 WBL13 VDD 2k
rw14 WBL14 VDD 2k
rw15 WBL15 VDD 2k
rr0 RBL0 0 2k
rr1 RBL1 0 2k
rr2 RBL2 0 2k
rr3 RBL3 0 2k
rr4 RBL4 0 2k
rr5 RBL5 0 2k
rr6 RBL6 0 2k
rr7 RBL7 0 2k
rr8 RBL8 0 2k
rr9 RBL9 0 2k
rr10 RBL10 0 2k
rr11 RBL11 0 2k
rr12 RBL12 0 2k
rr13 RBL13 0 2k
rr14 RBL14 0 2k
rr15 RBL15 0 2k

xrow WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15
+ WWL RWL SEL SBY VLW VDD 0 tolrow_row

* noise source on node A of cell 7
* Its far end goes to the rail that holds A (VL1 for a 0, VDD for a 1), so that the
* source current circulates through the holding device and never drags the shared feet.
* The margin is therefore the N-curve's voltage margin, the trip point of the B inverter
* against A's rail. It is not the butterfly margin, and it cannot see M11 or P11, whose
* drive the forced node overrides.
vnoise xrow.xbit7.a NOISE pwl(0 0 {abs(noise_end)/rate} {noise_end})
rzero NOISE xrow.vl1 {link_zero}
rone NOISE VDD {link_one}
.param link_zero=1m link_one=1e18 noise_end={0.45*vdd} b_level={vdd}

* The ramp is slow because at ss_cold the feet follow a change in row leakage with a time
* constant near 0.3 ms; at 500 V/s the stored-0 margin reads 30 mV high. Slowness costs
* no CPU time, since the step is held to 1 mV of noise.
.param rate=0.5

* checkerboard, odd bits at 1, feet started below their level
.nodeset v(xrow.xbit0.a)=0 v(xrow.xbit0.b)={vdd} v(xrow.xbit1.a)={vdd} v(xrow.xbit1.b)=0
.nodeset v(xrow.xbit2.a)=0 v(xrow.xbit2.b)={vdd} v(xrow.xbit3.a)={vdd} v(xrow.xbit3.b)=0
.nodeset v(xrow.xbit4.a)=0 v(xrow.xbit4.b)={vdd} v(xrow.xbit5.a)={vdd} v(xrow.xbit5.b)=0
.nodeset v(xrow.xbit6.a)=0 v(xrow.xbit6.b)={vdd} v(xrow.xbit8.a)=0 v(xrow.xbit8.b)={vdd}
.nodeset v(xrow.xbit9.a)={vdd} v(xrow.xbit9.b)=0 v(xrow.xbit10.a)=0 v(xrow.xbit10.b)={vdd}
.nodeset v(xrow.xbit11.a)={vdd} v(xrow.xbit11.b)=0 v(xrow.xbit12.a)=0 v(xrow.xbit12.b)={vdd}
.nodeset v(xrow.xbit13.a)={vdd} v(xrow.xbit13.b)=0 v(xrow.xbit14.a)=0 v(xrow.xbit14.b)={vdd}
.nodeset v(xrow.xbit15.a)={vdd} v(xrow.xbit15.b)=0 v(xrow.vl1)=0.05 v(xrow.vl2)=0.05
.nodeset v(xrow.xbit7.b)={b_level}

* leakage currents are far below the default gmin, and the trapezoidal rule rings on them
.option gmin=1e-15 method=gear
.csparam supply={vdd}
.csparam rate={rate}

.control
save i(vnoise) v(NOISE) v(xrow.vl1) v(xrow.xbit7.a) v(xrow.xbit7.b)
+ v(xrow.xbit5.a) v(xrow.xbit6.a) v(xrow.xbit8.a) v(xrow.xbit9.a)
let low = supply / 2

let step = 2m
let skip = 10m / rate
* The ramps end about 240 mV past the highest trip of any corner at 1.6 V (a stored 0 at fs_cold,
* a stored 1 at sf_hot). A cell that has not flipped by then prints no margin.
let stop_zero = 0.45 * supply / rate
let end_one = -0.65 * supply
let stop_one = -end_one / rate

* stored 0 pushed up from VL1
tran $&step $&stop_zero 0 $&step
let noise = v(xrow.xbit7.a) - v(NOISE)
let pattern = v(xrow.xbit5.a) + v(xrow.xbit9.a) - v(xrow.xbit6.a) - v(xrow.xbit8.a)
let zero_trip = -10
let zero_time = -10
let feet = -10
let held_zero = -10
let state_zero = -10
let flip_zero = 10
meas tran zero_time when i(vnoise)=0 cross=1 td=$&skip
meas tran zero_trip find noise when i(vnoise)=0 cross=1 td=$&skip
meas tran feet find v(xrow.vl1) at=0
meas tran held_zero find v(xrow.xbit7.b) at=0
let before = zero_time - 2 * step
meas tran state_zero min pattern from=0 to=$&before
meas tran flip_zero find v(xrow.xbit7.b) at=$&stop_zero
let zero_ok = zero_trip gt 0 & feet gt -1 & held_zero gt low & state_zero gt supply & flip_zero lt low
let margin_zero_mv = 1000 * zero_trip
let feet_mv = 1000 * feet

* stored 1 pushed down from VDD
alterparam link_zero=1e18
alterparam link_one=1m
alterparam noise_end=$&end_one
alterparam b_level=0.05
reset
tran $&step $&stop_one 0 $&step
let noise = v(xrow.xbit7.a) - v(NOISE)
let pattern = v(xrow.xbit5.a) + v(xrow.xbit9.a) - v(xrow.xbit6.a) - v(xrow.xbit8.a)
let one_trip = 10
let one_time = -10
let held_one = 10
let state_one = -10
let flip_one = -10
meas tran one_time when i(vnoise)=0 cross=1 td=$&skip
meas tran one_trip find noise when i(vnoise)=0 cross=1 td=$&skip
meas tran held_one find v(xrow.xbit7.b) at=0
let before = one_time - 2 * step
meas tran state_one min pattern from=0 to=$&before
meas tran flip_one find v(xrow.xbit7.b) at=$&stop_one
let one_ok = one_trip lt 0 & held_one lt low & state_one gt supply & flip_one gt low
let margin_one_mv = -1000 * one_trip

if tran1.zero_ok & one_ok
  let margin_mv = min(tran1.margin_zero_mv, margin_one_mv)
  echo "feet_mv = $&tran1.feet_mv"
  echo "margin_zero_mv = $&tran1.margin_zero_mv"
  echo "margin_one_mv = $&margin_one_mv"
  echo "margin_mv = $&margin_mv"
else
  echo "error: a hold crossing was not found or the row lost its pattern"
end
.endc
.end
