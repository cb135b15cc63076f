v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=PRE_B}
C {ipin.sym} -400 -370 0 0 {name=p2 lab=SBY}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=RBL}
C {opin.sym} -400 -310 0 0 {name=p4 lab=SO}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPRE L=0.25 W=1.8 nf=1 mult=1 ad=0.522 pd=4.18 as=0.522 ps=4.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PRE_B}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=RBL}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {precharge, RBL to 95 % in 3 ns at ss_cold; off in standby over a parked RBL, so 0.25 um long and wider} 60 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=MPARK L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l5 lab=RBL}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=SBY}
C {lab_pin.sym} 520 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 520 0 0 0 {name=l8 lab=VSS}
T {minimum, holds RBL against leakage only} 560 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MSP L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 980 0 0 0 {name=l10 lab=RBL}
C {lab_pin.sym} 1020 30 0 0 {name=l11 lab=SN}
C {lab_pin.sym} 1020 0 0 0 {name=l12 lab=VDD}
T {strong, sets a high trip point} 1060 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MSN L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l13 lab=SN}
C {lab_pin.sym} 1480 0 0 0 {name=l14 lab=RBL}
C {lab_pin.sym} 1520 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1520 0 0 0 {name=l16 lab=VSS}
T {weak, sets a high trip point} 1560 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MOP L=0.25 W=1.68 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=SN}
C {lab_pin.sym} 20 230 0 0 {name=l19 lab=SO}
C {lab_pin.sym} 20 200 0 0 {name=l20 lab=VDD}
T {output buffer, drives a buf_2 input and the wire; off in standby, so 0.25 um long, which only slows the rise in precharge} 60 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=MON L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 170 0 0 {name=l21 lab=SO}
C {lab_pin.sym} 480 200 0 0 {name=l22 lab=SN}
C {lab_pin.sym} 520 230 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 520 200 0 0 {name=l24 lab=VSS}
T {output buffer, its fall ends the access} 560 160 0 0 0.2 0.2 {}
