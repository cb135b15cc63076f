v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=SEL}
C {ipin.sym} -400 -370 0 0 {name=p2 lab=SBY}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=VLW}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=VL1}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=VL2}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 -220 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=P1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {SEL inverter, drives two gates} 60 -40 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=SEL}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=SELB}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=N1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {SEL inverter, drives two gates} 560 -40 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 -30 0 0 {name=l5 lab=SELB}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=SEL}
C {lab_pin.sym} 520 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 520 0 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=P2 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {off in standby, so L=0.5 (L=0.15 leaks 3.6 nA at ff, 85 C, L=0.25 still 41 pA)} 1060 -40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 980 0 0 0 {name=l10 lab=SBY}
C {lab_pin.sym} 1020 30 0 0 {name=l11 lab=SBYB}
C {lab_pin.sym} 1020 0 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=N2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {SBY inverter, drives the MG2 gate} 1560 -40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 -30 0 0 {name=l13 lab=SBYB}
C {lab_pin.sym} 1480 0 0 0 {name=l14 lab=SBY}
C {lab_pin.sym} 1520 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1520 0 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=P3 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {G1 pull-up, on in standby} 60 160 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 170 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=SEL}
C {lab_pin.sym} 20 230 0 0 {name=l19 lab=X1}
C {lab_pin.sym} 20 200 0 0 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 500 200 0 0 {name=P4 L=0.25 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {off in standby, so L=0.25 (L=0.15 leaks 35 nA at ff, 85 C, now 3.6 pA)} 560 160 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 170 0 0 {name=l21 lab=X1}
C {lab_pin.sym} 480 200 0 0 {name=l22 lab=SBY}
C {lab_pin.sym} 520 230 0 0 {name=l23 lab=G1}
C {lab_pin.sym} 520 200 0 0 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=N3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {opens MG1 before MW closes} 1060 160 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 170 0 0 {name=l25 lab=G1}
C {lab_pin.sym} 980 200 0 0 {name=l26 lab=SEL}
C {lab_pin.sym} 1020 230 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 1020 200 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=N4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {holds G1 low in standby} 1560 160 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 170 0 0 {name=l29 lab=G1}
C {lab_pin.sym} 1480 200 0 0 {name=l30 lab=SBY}
C {lab_pin.sym} 1520 230 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 1520 200 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=P5 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {GW pull-up, on in standby} 60 360 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 370 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} -20 400 0 0 {name=l34 lab=G1}
C {lab_pin.sym} 20 430 0 0 {name=l35 lab=X2}
C {lab_pin.sym} 20 400 0 0 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 500 400 0 0 {name=P6 L=0.25 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {off in standby, so L=0.25 as P4, GW rises 40 ps later at ss_cold} 560 360 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 370 0 0 {name=l37 lab=X2}
C {lab_pin.sym} 480 400 0 0 {name=l38 lab=SELB}
C {lab_pin.sym} 520 430 0 0 {name=l39 lab=GW}
C {lab_pin.sym} 520 400 0 0 {name=l40 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=N5 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {GW pull-down from G1} 1060 360 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 370 0 0 {name=l41 lab=GW}
C {lab_pin.sym} 980 400 0 0 {name=l42 lab=G1}
C {lab_pin.sym} 1020 430 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 1020 400 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 400 0 0 {name=N6 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {opens MW when SEL falls} 1560 360 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 370 0 0 {name=l45 lab=GW}
C {lab_pin.sym} 1480 400 0 0 {name=l46 lab=SELB}
C {lab_pin.sym} 1520 430 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1520 400 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MG1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l49 lab=VL1}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=G1}
C {lab_pin.sym} 20 630 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 20 600 0 0 {name=l52 lab=VSS}
T {VL1 to VSS, carries one flipping cell} 60 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 600 0 0 {name=MW L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 570 0 0 {name=l53 lab=VL1}
C {lab_pin.sym} 480 600 0 0 {name=l54 lab=GW}
C {lab_pin.sym} 520 630 0 0 {name=l55 lab=VLW}
C {lab_pin.sym} 520 600 0 0 {name=l56 lab=VSS}
T {VL1 to the VLW rail in a write} 560 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 600 0 0 {name=MG2 L=0.15 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=l57 lab=VL2}
C {lab_pin.sym} 980 600 0 0 {name=l58 lab=SBYB}
C {lab_pin.sym} 1020 630 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 1020 600 0 0 {name=l60 lab=VSS}
T {VL2 to VSS, takes the B discharge of 16 cells written 1 (0.84 let VL2 reach 61 mV at fs_cold)} 1060 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=MJ L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 570 0 0 {name=l61 lab=VL1}
C {lab_pin.sym} 1480 600 0 0 {name=l62 lab=SBY}
C {lab_pin.sym} 1520 630 0 0 {name=l63 lab=VL2}
C {lab_pin.sym} 1520 600 0 0 {name=l64 lab=VSS}
T {joins the feet in standby} 1560 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MD L=2 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l65 lab=VL1}
C {lab_pin.sym} -20 800 0 0 {name=l66 lab=VL1}
C {lab_pin.sym} 20 830 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 20 800 0 0 {name=l68 lab=VSS}
T {narrow long diode, standby level near 0.15 V} 60 760 0 0 0.2 0.2 {}
