v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=D}
C {ipin.sym} -400 -370 0 0 {name=p2 lab=AST}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=SBY}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=VLW}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=WBL}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 -220 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=PZ1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=D}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=PZX}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {two in series} 60 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=PZ2 L=0.25 W=1.26 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l5 lab=PZX}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=SBY}
C {lab_pin.sym} 520 30 0 0 {name=l7 lab=ZERO}
C {lab_pin.sym} 520 0 0 0 {name=l8 lab=VDD}
T {two in series; off in standby, so 0.25 um long and wider to keep the ZERO edge} 560 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=NZ1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l9 lab=ZERO}
C {lab_pin.sym} 980 0 0 0 {name=l10 lab=D}
C {lab_pin.sym} 1020 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 1020 0 0 0 {name=l12 lab=VSS}
T {minimum} 1060 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=NZ2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l13 lab=ZERO}
C {lab_pin.sym} 1480 0 0 0 {name=l14 lab=SBY}
C {lab_pin.sym} 1520 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1520 0 0 0 {name=l16 lab=VSS}
T {minimum} 1560 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=PZB L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=ZERO}
C {lab_pin.sym} 20 230 0 0 {name=l19 lab=ZEROB}
C {lab_pin.sym} 20 200 0 0 {name=l20 lab=VDD}
T {minimum} 60 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=NZB L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 170 0 0 {name=l21 lab=ZEROB}
C {lab_pin.sym} 480 200 0 0 {name=l22 lab=ZERO}
C {lab_pin.sym} 520 230 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 520 200 0 0 {name=l24 lab=VSS}
T {minimum} 560 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=PAB L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 980 200 0 0 {name=l26 lab=AST}
C {lab_pin.sym} 1020 230 0 0 {name=l27 lab=ASTB}
C {lab_pin.sym} 1020 200 0 0 {name=l28 lab=VDD}
T {minimum} 1060 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=NAB L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 170 0 0 {name=l29 lab=ASTB}
C {lab_pin.sym} 1480 200 0 0 {name=l30 lab=AST}
C {lab_pin.sym} 1520 230 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 1520 200 0 0 {name=l32 lab=VSS}
T {minimum} 1560 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=PG1 L=0.25 W=1.26 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} -20 400 0 0 {name=l34 lab=ZEROB}
C {lab_pin.sym} 20 430 0 0 {name=l35 lab=PGX}
C {lab_pin.sym} 20 400 0 0 {name=l36 lab=VDD}
T {two in series; off in standby across the full supply, so 0.25 um long and wider} 60 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 400 0 0 {name=PG2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 370 0 0 {name=l37 lab=PGX}
C {lab_pin.sym} 480 400 0 0 {name=l38 lab=AST}
C {lab_pin.sym} 520 430 0 0 {name=l39 lab=GN}
C {lab_pin.sym} 520 400 0 0 {name=l40 lab=VDD}
T {two in series} 560 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=NG1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 370 0 0 {name=l41 lab=GN}
C {lab_pin.sym} 980 400 0 0 {name=l42 lab=ZEROB}
C {lab_pin.sym} 1020 430 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 1020 400 0 0 {name=l44 lab=VSS}
T {minimum} 1060 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 400 0 0 {name=NG2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 370 0 0 {name=l45 lab=GN}
C {lab_pin.sym} 1480 400 0 0 {name=l46 lab=AST}
C {lab_pin.sym} 1520 430 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1520 400 0 0 {name=l48 lab=VSS}
T {minimum} 1560 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=PL1 L=0.25 W=1.26 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=ZEROB}
C {lab_pin.sym} 20 630 0 0 {name=l51 lab=PLX}
C {lab_pin.sym} 20 600 0 0 {name=l52 lab=VDD}
T {two in series; off in standby, so 0.25 um long and wider} 60 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 600 0 0 {name=PL2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 570 0 0 {name=l53 lab=PLX}
C {lab_pin.sym} 480 600 0 0 {name=l54 lab=ASTB}
C {lab_pin.sym} 520 630 0 0 {name=l55 lab=GL}
C {lab_pin.sym} 520 600 0 0 {name=l56 lab=VDD}
T {two in series} 560 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 600 0 0 {name=NL1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=l57 lab=GL}
C {lab_pin.sym} 980 600 0 0 {name=l58 lab=ZEROB}
C {lab_pin.sym} 1020 630 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 1020 600 0 0 {name=l60 lab=VSS}
T {minimum} 1060 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=NL2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 570 0 0 {name=l61 lab=GL}
C {lab_pin.sym} 1480 600 0 0 {name=l62 lab=ASTB}
C {lab_pin.sym} 1520 630 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1520 600 0 0 {name=l64 lab=VSS}
T {minimum} 1560 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MP L=0.15 W=1.5 nf=1 mult=1 ad=0.435 pd=3.58 as=0.435 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} -20 800 0 0 {name=l66 lab=ZERO}
C {lab_pin.sym} 20 830 0 0 {name=l67 lab=WBL}
C {lab_pin.sym} 20 800 0 0 {name=l68 lab=VDD}
T {a 1 or standby, 40 fF within phase A} 60 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 800 0 0 {name=MN L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 770 0 0 {name=l69 lab=WBL}
C {lab_pin.sym} 480 800 0 0 {name=l70 lab=GN}
C {lab_pin.sym} 520 830 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 520 800 0 0 {name=l72 lab=VSS}
T {a 0 outside the window, holds against P11 of a flipping cell} 560 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 800 0 0 {name=ML L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 770 0 0 {name=l73 lab=WBL}
C {lab_pin.sym} 980 800 0 0 {name=l74 lab=GL}
C {lab_pin.sym} 1020 830 0 0 {name=l75 lab=VLW}
C {lab_pin.sym} 1020 800 0 0 {name=l76 lab=VSS}
T {a 0 in the window, lifts 40 fF within 0.1 ns of the rail} 1060 760 0 0 0.2 0.2 {}
