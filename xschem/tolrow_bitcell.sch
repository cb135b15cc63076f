v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=WBL}
C {ipin.sym} -400 -370 0 0 {name=p2 lab=WWL}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=RBL}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=RWL}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=VL1}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=VL2}
C {iopin.sym} -400 -220 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 -190 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M13 L=0.15 W=3 nf=1 mult=1 ad=0.87 pd=6.58 as=0.87 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=WBL}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=WWL}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=A}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {wide, lifts the ceiling of a written 1 above VM(B)} 60 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=M11 L=2 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l5 lab=A}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=B}
C {lab_pin.sym} 520 30 0 0 {name=l7 lab=VL1}
C {lab_pin.sym} 520 0 0 0 {name=l8 lab=VSS}
T {long, so M13 wins with VL1 raised} 560 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=P11 L=0.3 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 980 0 0 0 {name=l10 lab=B}
C {lab_pin.sym} 1020 30 0 0 {name=l11 lab=A}
C {lab_pin.sym} 1020 0 0 0 {name=l12 lab=VDD}
T {0.3 long, so A completes a written 1 in time at ss_cold, while all-zeros standby leakage rises only 11 %} 1060 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M12 L=0.15 W=3 nf=1 mult=1 ad=0.87 pd=6.58 as=0.87 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l13 lab=B}
C {lab_pin.sym} 1480 0 0 0 {name=l14 lab=A}
C {lab_pin.sym} 1520 30 0 0 {name=l15 lab=VL2}
C {lab_pin.sym} 1520 0 0 0 {name=l16 lab=VSS}
T {wide, pulls VM(B) down} 1560 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=P12 L=1 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=A}
C {lab_pin.sym} 20 230 0 0 {name=l19 lab=B}
C {lab_pin.sym} 20 200 0 0 {name=l20 lab=VDD}
T {long and weak for a low VM(B), yet lifts B within a 0 write} 60 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 170 0 0 {name=l21 lab=RBL}
C {lab_pin.sym} 480 200 0 0 {name=l22 lab=RWL}
C {lab_pin.sym} 520 230 0 0 {name=l23 lab=RS}
C {lab_pin.sym} 520 200 0 0 {name=l24 lab=VSS}
T {minimum read access, 1.5 ns target met} 560 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l25 lab=RS}
C {lab_pin.sym} 980 200 0 0 {name=l26 lab=B}
C {lab_pin.sym} 1020 230 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 1020 200 0 0 {name=l28 lab=VSS}
T {minimum read driver, returns to VSS} 1060 160 0 0 0.2 0.2 {}
