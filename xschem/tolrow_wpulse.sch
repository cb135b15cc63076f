v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=WPH}
C {ipin.sym} -400 -370 0 0 {name=p2 lab=SBY}
C {opin.sym} -400 -340 0 0 {name=p3 lab=WEN}
C {opin.sym} -400 -310 0 0 {name=p4 lab=AST}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=VLW}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 -220 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=PSB L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=SBY}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=SBYB}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {off in standby, so L=0.5} 60 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=NSB L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l5 lab=SBYB}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=SBY}
C {lab_pin.sym} 520 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 520 0 0 0 {name=l8 lab=VSS}
T {minimum} 560 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=PHD L=0.5 W=4 nf=2 mult=1 ad=0.58 pd=4.58 as=1.16 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 980 0 0 0 {name=l10 lab=SBY}
C {lab_pin.sym} 1020 30 0 0 {name=l11 lab=VDDR}
C {lab_pin.sym} 1020 0 0 0 {name=l12 lab=VDD}
T {header of the replicas, off in standby; their PMOS keep L=0.15 behind it} 1060 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MDC L=2 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l13 lab=VSS}
C {lab_pin.sym} 1480 0 0 0 {name=l14 lab=VDDR}
C {lab_pin.sym} 1520 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1520 0 0 0 {name=l16 lab=VSS}
T {holds VDDR while the replicas switch} 1560 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=PWB L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=WPH}
C {lab_pin.sym} 20 230 0 0 {name=l19 lab=WPHB}
C {lab_pin.sym} 20 200 0 0 {name=l20 lab=VDD}
T {a stage for the flip-flops behind WROW and WDATA} 60 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=NWB L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 170 0 0 {name=l21 lab=WPHB}
C {lab_pin.sym} 480 200 0 0 {name=l22 lab=WPH}
C {lab_pin.sym} 520 230 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 520 200 0 0 {name=l24 lab=VSS}
T {a stage for the flip-flops behind WROW and WDATA} 560 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=PRA L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l25 lab=VDDR}
C {lab_pin.sym} 980 200 0 0 {name=l26 lab=WPHB}
C {lab_pin.sym} 1020 230 0 0 {name=l27 lab=RAB}
C {lab_pin.sym} 1020 200 0 0 {name=l28 lab=VDD}
T {copy of the address inverter PA} 1060 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=NRA L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 170 0 0 {name=l29 lab=RAB}
C {lab_pin.sym} 1480 200 0 0 {name=l30 lab=WPHB}
C {lab_pin.sym} 1520 230 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 1520 200 0 0 {name=l32 lab=VSS}
T {copy of the address inverter NA} 1560 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=PRL L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} -20 400 0 0 {name=l34 lab=RAB}
C {lab_pin.sym} 20 430 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 20 400 0 0 {name=l36 lab=VDD}
T {gate of the second NAND2 on A_B} 60 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 400 0 0 {name=NRL L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 370 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 480 400 0 0 {name=l38 lab=RAB}
C {lab_pin.sym} 520 430 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 520 400 0 0 {name=l40 lab=VSS}
T {gate of the second NAND2 on A_B} 560 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 400 0 0 {name=PN0 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 370 0 0 {name=l41 lab=VDDR}
C {lab_pin.sym} 980 400 0 0 {name=l42 lab=RAB}
C {lab_pin.sym} 1020 430 0 0 {name=l43 lab=RDL}
C {lab_pin.sym} 1020 400 0 0 {name=l44 lab=VDD}
T {copy of the NAND2 pull-up} 1060 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 400 0 0 {name=PN1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 370 0 0 {name=l45 lab=VDDR}
C {lab_pin.sym} 1480 400 0 0 {name=l46 lab=VDD}
C {lab_pin.sym} 1520 430 0 0 {name=l47 lab=RDL}
C {lab_pin.sym} 1520 400 0 0 {name=l48 lab=VDD}
T {copy of the NAND2 pull-up, held off} 1560 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=NN1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l49 lab=RDL}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=VDD}
C {lab_pin.sym} 20 630 0 0 {name=l51 lab=RX}
C {lab_pin.sym} 20 600 0 0 {name=l52 lab=VSS}
T {copy of the NAND2 stack, settled input on top} 60 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 600 0 0 {name=NN0 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 570 0 0 {name=l53 lab=RX}
C {lab_pin.sym} 480 600 0 0 {name=l54 lab=RAB}
C {lab_pin.sym} 520 630 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 520 600 0 0 {name=l56 lab=VSS}
T {copy of the NAND2 stack, late input at the bottom} 560 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 600 0 0 {name=PNL L=0.15 W=4.5 nf=3 mult=1 ad=0.435 pd=3.58 as=0.87 ps=7.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 980 600 0 0 {name=l58 lab=RDL}
C {lab_pin.sym} 1020 630 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 1020 600 0 0 {name=l60 lab=VDD}
T {gates of three more NOR3 inputs on DL_B} 1060 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=NNL L=0.15 W=1.26 nf=3 mult=1 ad=0.1218 pd=1.42 as=0.2436 ps=2.84 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 570 0 0 {name=l61 lab=VSS}
C {lab_pin.sym} 1480 600 0 0 {name=l62 lab=RDL}
C {lab_pin.sym} 1520 630 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1520 600 0 0 {name=l64 lab=VSS}
T {gates of three more NOR3 inputs on DL_B} 1560 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=PS2 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 pd=3.58 as=0.435 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l65 lab=VDDR}
C {lab_pin.sym} -20 800 0 0 {name=l66 lab=VSS}
C {lab_pin.sym} 20 830 0 0 {name=l67 lab=RS1}
C {lab_pin.sym} 20 800 0 0 {name=l68 lab=VDD}
T {copy of the NOR3 stack} 60 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 800 0 0 {name=PS1 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 pd=3.58 as=0.435 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 770 0 0 {name=l69 lab=RS1}
C {lab_pin.sym} 480 800 0 0 {name=l70 lab=RDL}
C {lab_pin.sym} 520 830 0 0 {name=l71 lab=RS2}
C {lab_pin.sym} 520 800 0 0 {name=l72 lab=VDD}
T {copy of the NOR3 stack} 560 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 800 0 0 {name=PS0 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 pd=3.58 as=0.435 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 770 0 0 {name=l73 lab=RS2}
C {lab_pin.sym} 980 800 0 0 {name=l74 lab=VSS}
C {lab_pin.sym} 1020 830 0 0 {name=l75 lab=RSEL}
C {lab_pin.sym} 1020 800 0 0 {name=l76 lab=VDD}
T {copy of the NOR3 stack, PH_B input} 1060 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 800 0 0 {name=NS2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 770 0 0 {name=l77 lab=RSEL}
C {lab_pin.sym} 1480 800 0 0 {name=l78 lab=VSS}
C {lab_pin.sym} 1520 830 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 1520 800 0 0 {name=l80 lab=VSS}
T {copy of the NOR3 pull-down, held off} 1560 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=NS1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l81 lab=RSEL}
C {lab_pin.sym} -20 1000 0 0 {name=l82 lab=RDL}
C {lab_pin.sym} 20 1030 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 20 1000 0 0 {name=l84 lab=VSS}
T {copy of the NOR3 pull-down} 60 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1000 0 0 {name=NS0 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 970 0 0 {name=l85 lab=RSEL}
C {lab_pin.sym} 480 1000 0 0 {name=l86 lab=VSS}
C {lab_pin.sym} 520 1030 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 520 1000 0 0 {name=l88 lab=VSS}
T {copy of the NOR3 pull-down, held off} 560 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1000 0 0 {name=PSL L=0.15 W=2.46 nf=1 mult=1 ad=0.7134 pd=5.5 as=0.7134 ps=5.5 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 970 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 980 1000 0 0 {name=l90 lab=RSEL}
C {lab_pin.sym} 1020 1030 0 0 {name=l91 lab=VDD}
C {lab_pin.sym} 1020 1000 0 0 {name=l92 lab=VDD}
T {gates on SEL: foot inputs and wordline driver} 1060 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1000 0 0 {name=NSL L=0.15 W=1.44 nf=1 mult=1 ad=0.4176 pd=3.46 as=0.4176 ps=3.46 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 970 0 0 {name=l93 lab=VSS}
C {lab_pin.sym} 1480 1000 0 0 {name=l94 lab=RSEL}
C {lab_pin.sym} 1520 1030 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 1520 1000 0 0 {name=l96 lab=VSS}
T {gates on SEL: foot inputs and wordline driver} 1560 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=PZ1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l97 lab=VDDR}
C {lab_pin.sym} -20 1200 0 0 {name=l98 lab=WPHB}
C {lab_pin.sym} 20 1230 0 0 {name=l99 lab=ZX}
C {lab_pin.sym} 20 1200 0 0 {name=l100 lab=VDD}
T {copy of the write driver} 60 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1200 0 0 {name=PZ2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1170 0 0 {name=l101 lab=ZX}
C {lab_pin.sym} 480 1200 0 0 {name=l102 lab=SBY}
C {lab_pin.sym} 520 1230 0 0 {name=l103 lab=ZERO}
C {lab_pin.sym} 520 1200 0 0 {name=l104 lab=VDD}
T {copy of the write driver} 560 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1200 0 0 {name=NZ1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 0 {name=l105 lab=ZERO}
C {lab_pin.sym} 980 1200 0 0 {name=l106 lab=WPHB}
C {lab_pin.sym} 1020 1230 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 1020 1200 0 0 {name=l108 lab=VSS}
T {copy of the write driver} 1060 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1200 0 0 {name=NZ2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1170 0 0 {name=l109 lab=ZERO}
C {lab_pin.sym} 1480 1200 0 0 {name=l110 lab=SBY}
C {lab_pin.sym} 1520 1230 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 1520 1200 0 0 {name=l112 lab=VSS}
T {copy of the write driver} 1560 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=PZB L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=l113 lab=VDDR}
C {lab_pin.sym} -20 1400 0 0 {name=l114 lab=ZERO}
C {lab_pin.sym} 20 1430 0 0 {name=l115 lab=ZEROB}
C {lab_pin.sym} 20 1400 0 0 {name=l116 lab=VDD}
T {copy of the write driver} 60 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1400 0 0 {name=NZB L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1370 0 0 {name=l117 lab=ZEROB}
C {lab_pin.sym} 480 1400 0 0 {name=l118 lab=ZERO}
C {lab_pin.sym} 520 1430 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 520 1400 0 0 {name=l120 lab=VSS}
T {copy of the write driver} 560 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1400 0 0 {name=PG1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1370 0 0 {name=l121 lab=VDDR}
C {lab_pin.sym} 980 1400 0 0 {name=l122 lab=ZEROB}
C {lab_pin.sym} 1020 1430 0 0 {name=l123 lab=GX}
C {lab_pin.sym} 1020 1400 0 0 {name=l124 lab=VDD}
T {copy of the write driver} 1060 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1400 0 0 {name=PG2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1370 0 0 {name=l125 lab=GX}
C {lab_pin.sym} 1480 1400 0 0 {name=l126 lab=VSS}
C {lab_pin.sym} 1520 1430 0 0 {name=l127 lab=GN}
C {lab_pin.sym} 1520 1400 0 0 {name=l128 lab=VDD}
T {copy of the write driver, AST input low} 1560 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=NG1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l129 lab=GN}
C {lab_pin.sym} -20 1600 0 0 {name=l130 lab=ZEROB}
C {lab_pin.sym} 20 1630 0 0 {name=l131 lab=VSS}
C {lab_pin.sym} 20 1600 0 0 {name=l132 lab=VSS}
T {copy of the write driver} 60 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1600 0 0 {name=NG2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1570 0 0 {name=l133 lab=GN}
C {lab_pin.sym} 480 1600 0 0 {name=l134 lab=VSS}
C {lab_pin.sym} 520 1630 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 520 1600 0 0 {name=l136 lab=VSS}
T {copy of the write driver, AST input low} 560 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1600 0 0 {name=PL1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1570 0 0 {name=l137 lab=VDDR}
C {lab_pin.sym} 980 1600 0 0 {name=l138 lab=ZEROB}
C {lab_pin.sym} 1020 1630 0 0 {name=l139 lab=LX}
C {lab_pin.sym} 1020 1600 0 0 {name=l140 lab=VDD}
T {copy of the write driver} 1060 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1600 0 0 {name=PL2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1570 0 0 {name=l141 lab=LX}
C {lab_pin.sym} 1480 1600 0 0 {name=l142 lab=VDD}
C {lab_pin.sym} 1520 1630 0 0 {name=l143 lab=GL}
C {lab_pin.sym} 1520 1600 0 0 {name=l144 lab=VDD}
T {copy of the write driver, ASTB input high} 1560 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=NL1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l145 lab=GL}
C {lab_pin.sym} -20 1800 0 0 {name=l146 lab=ZEROB}
C {lab_pin.sym} 20 1830 0 0 {name=l147 lab=VSS}
C {lab_pin.sym} 20 1800 0 0 {name=l148 lab=VSS}
T {copy of the write driver} 60 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1800 0 0 {name=NL2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1770 0 0 {name=l149 lab=GL}
C {lab_pin.sym} 480 1800 0 0 {name=l150 lab=VDD}
C {lab_pin.sym} 520 1830 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} 520 1800 0 0 {name=l152 lab=VSS}
T {copy of the write driver, ASTB input high} 560 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1800 0 0 {name=MPC L=0.15 W=1.5 nf=1 mult=1 ad=0.435 pd=3.58 as=0.435 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1770 0 0 {name=l153 lab=VDD}
C {lab_pin.sym} 980 1800 0 0 {name=l154 lab=ZERO}
C {lab_pin.sym} 1020 1830 0 0 {name=l155 lab=DBL}
C {lab_pin.sym} 1020 1800 0 0 {name=l156 lab=VDD}
T {copy of the 1 driver, on in standby} 1060 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1800 0 0 {name=MNC L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1770 0 0 {name=l157 lab=DBL}
C {lab_pin.sym} 1480 1800 0 0 {name=l158 lab=GN}
C {lab_pin.sym} 1520 1830 0 0 {name=l159 lab=VSS}
C {lab_pin.sym} 1520 1800 0 0 {name=l160 lab=VSS}
T {copy of the 0 driver} 1560 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2000 0 0 {name=MLC L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1970 0 0 {name=l161 lab=DBL}
C {lab_pin.sym} -20 2000 0 0 {name=l162 lab=GL}
C {lab_pin.sym} 20 2030 0 0 {name=l163 lab=VSS}
C {lab_pin.sym} 20 2000 0 0 {name=l164 lab=VSS}
T {copy of the VLW switch, held off} 60 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 2000 0 0 {name=MBC L=0.15 W=48 nf=16 mult=1 ad=6.96 pd=52.64 as=7.83 ps=59.22 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1970 0 0 {name=l165 lab=DBL}
C {lab_pin.sym} 480 2000 0 0 {name=l166 lab=VSS}
C {lab_pin.sym} 520 2030 0 0 {name=l167 lab=VSS}
C {lab_pin.sym} 520 2000 0 0 {name=l168 lab=VSS}
T {the M13 drains of 16 rows} 560 1960 0 0 0.2 0.2 {}
C {capa.sym} 1000 2000 0 0 {name=CBC m=1 value=9f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1000 1970 0 0 {name=l169 lab=DBL}
C {lab_pin.sym} 1000 2030 0 0 {name=l170 lab=VSS}
T {metal2 of a 16-row column, as on each WBL} 1040 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 2000 0 0 {name=PDT L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1970 0 0 {name=l171 lab=VDD}
C {lab_pin.sym} 1480 2000 0 0 {name=l172 lab=DBL}
C {lab_pin.sym} 1520 2030 0 0 {name=l173 lab=DONE}
C {lab_pin.sym} 1520 2000 0 0 {name=l174 lab=VDD}
T {off in standby, so L=0.5; weak, for a low trip point} 1560 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2200 0 0 {name=NDT L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2170 0 0 {name=l175 lab=DONE}
C {lab_pin.sym} -20 2200 0 0 {name=l176 lab=DBL}
C {lab_pin.sym} 20 2230 0 0 {name=l177 lab=VSS}
C {lab_pin.sym} 20 2200 0 0 {name=l178 lab=VSS}
T {strong, trips with the dummy bitline near 0.4 V} 60 2160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 2200 0 0 {name=PGA L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 2170 0 0 {name=l179 lab=VDD}
C {lab_pin.sym} 480 2200 0 0 {name=l180 lab=RSEL}
C {lab_pin.sym} 520 2230 0 0 {name=l181 lab=GOB}
C {lab_pin.sym} 520 2200 0 0 {name=l182 lab=VDD}
T {minimum} 560 2160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 2200 0 0 {name=PGB L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 2170 0 0 {name=l183 lab=VDD}
C {lab_pin.sym} 980 2200 0 0 {name=l184 lab=DONE}
C {lab_pin.sym} 1020 2230 0 0 {name=l185 lab=GOB}
C {lab_pin.sym} 1020 2200 0 0 {name=l186 lab=VDD}
T {minimum} 1060 2160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2200 0 0 {name=NGA L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 2170 0 0 {name=l187 lab=GOB}
C {lab_pin.sym} 1480 2200 0 0 {name=l188 lab=RSEL}
C {lab_pin.sym} 1520 2230 0 0 {name=l189 lab=GX2}
C {lab_pin.sym} 1520 2200 0 0 {name=l190 lab=VSS}
T {two in series} 1560 2160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2400 0 0 {name=NGB L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2370 0 0 {name=l191 lab=GX2}
C {lab_pin.sym} -20 2400 0 0 {name=l192 lab=DONE}
C {lab_pin.sym} 20 2430 0 0 {name=l193 lab=VSS}
C {lab_pin.sym} 20 2400 0 0 {name=l194 lab=VSS}
T {two in series} 60 2360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 2400 0 0 {name=PGO L=0.15 W=1.5 nf=1 mult=1 ad=0.435 pd=3.58 as=0.435 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 2370 0 0 {name=l195 lab=VDDR}
C {lab_pin.sym} 480 2400 0 0 {name=l196 lab=GOB}
C {lab_pin.sym} 520 2430 0 0 {name=l197 lab=GO}
C {lab_pin.sym} 520 2400 0 0 {name=l198 lab=VDD}
T {drives the chain and two NAND3 gates} 560 2360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2400 0 0 {name=NGO L=0.15 W=0.75 nf=1 mult=1 ad=0.2175 pd=2.08 as=0.2175 ps=2.08 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 2370 0 0 {name=l199 lab=GO}
C {lab_pin.sym} 980 2400 0 0 {name=l200 lab=GOB}
C {lab_pin.sym} 1020 2430 0 0 {name=l201 lab=VSS}
C {lab_pin.sym} 1020 2400 0 0 {name=l202 lab=VSS}
T {drives the chain and two NAND3 gates} 1060 2360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 2400 0 0 {name=PC1 L=1.05 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 2370 0 0 {name=l203 lab=VDD}
C {lab_pin.sym} 1480 2400 0 0 {name=l204 lab=GO}
C {lab_pin.sym} 1520 2430 0 0 {name=l205 lab=C1}
C {lab_pin.sym} 1520 2400 0 0 {name=l206 lab=VDD}
T {long channel, resets the chain once GO falls} 1560 2360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2600 0 0 {name=NC1 L=0.3 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2570 0 0 {name=l207 lab=C1}
C {lab_pin.sym} -20 2600 0 0 {name=l208 lab=GO}
C {lab_pin.sym} 20 2630 0 0 {name=l209 lab=VSS}
C {lab_pin.sym} 20 2600 0 0 {name=l210 lab=VSS}
T {short, so that PC2 holds the delay} 60 2560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 2600 0 0 {name=PC2 L=1.75 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 2570 0 0 {name=l211 lab=VDD}
C {lab_pin.sym} 480 2600 0 0 {name=l212 lab=C1}
C {lab_pin.sym} 520 2630 0 0 {name=l213 lab=C2}
C {lab_pin.sym} 520 2600 0 0 {name=l214 lab=VDD}
T {long channel, sets the assist window, and slows little when hot} 560 2560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2600 0 0 {name=NC2 L=1.05 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 2570 0 0 {name=l215 lab=C2}
C {lab_pin.sym} 980 2600 0 0 {name=l216 lab=C1}
C {lab_pin.sym} 1020 2630 0 0 {name=l217 lab=VSS}
C {lab_pin.sym} 1020 2600 0 0 {name=l218 lab=VSS}
T {long channel, resets the chain once GO falls} 1060 2560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 2600 0 0 {name=PC3 L=1.05 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 2570 0 0 {name=l219 lab=VDD}
C {lab_pin.sym} 1480 2600 0 0 {name=l220 lab=C2}
C {lab_pin.sym} 1520 2630 0 0 {name=l221 lab=C3}
C {lab_pin.sym} 1520 2600 0 0 {name=l222 lab=VDD}
T {long channel, resets the chain once GO falls} 1560 2560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2800 0 0 {name=NC3 L=0.3 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2770 0 0 {name=l223 lab=C3}
C {lab_pin.sym} -20 2800 0 0 {name=l224 lab=C2}
C {lab_pin.sym} 20 2830 0 0 {name=l225 lab=VSS}
C {lab_pin.sym} 20 2800 0 0 {name=l226 lab=VSS}
T {short, so that C3 falls quickly into the AST gate} 60 2760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 2800 0 0 {name=PC4 L=1.5 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 2770 0 0 {name=l227 lab=VDD}
C {lab_pin.sym} 480 2800 0 0 {name=l228 lab=C3}
C {lab_pin.sym} 520 2830 0 0 {name=l229 lab=C4}
C {lab_pin.sym} 520 2800 0 0 {name=l230 lab=VDD}
T {long channel, sets the pulse width} 560 2760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2800 0 0 {name=NC4 L=1.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 2770 0 0 {name=l231 lab=C4}
C {lab_pin.sym} 980 2800 0 0 {name=l232 lab=C3}
C {lab_pin.sym} 1020 2830 0 0 {name=l233 lab=VSS}
C {lab_pin.sym} 1020 2800 0 0 {name=l234 lab=VSS}
T {long channel, sets the pulse width} 1060 2760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 2800 0 0 {name=PC5 L=1.5 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 2770 0 0 {name=l235 lab=VDD}
C {lab_pin.sym} 1480 2800 0 0 {name=l236 lab=C4}
C {lab_pin.sym} 1520 2830 0 0 {name=l237 lab=C5}
C {lab_pin.sym} 1520 2800 0 0 {name=l238 lab=VDD}
T {long channel, sets the pulse width} 1560 2760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3000 0 0 {name=NC5 L=1.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2970 0 0 {name=l239 lab=C5}
C {lab_pin.sym} -20 3000 0 0 {name=l240 lab=C4}
C {lab_pin.sym} 20 3030 0 0 {name=l241 lab=VSS}
C {lab_pin.sym} 20 3000 0 0 {name=l242 lab=VSS}
T {long channel, sets the pulse width} 60 2960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 3000 0 0 {name=PW1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 2970 0 0 {name=l243 lab=VDD}
C {lab_pin.sym} 480 3000 0 0 {name=l244 lab=GO}
C {lab_pin.sym} 520 3030 0 0 {name=l245 lab=WENB}
C {lab_pin.sym} 520 3000 0 0 {name=l246 lab=VDD}
T {drives the WEN inverter} 560 2960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 3000 0 0 {name=PW2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 2970 0 0 {name=l247 lab=VDD}
C {lab_pin.sym} 980 3000 0 0 {name=l248 lab=C5}
C {lab_pin.sym} 1020 3030 0 0 {name=l249 lab=WENB}
C {lab_pin.sym} 1020 3000 0 0 {name=l250 lab=VDD}
T {ends the pulse; drain high in standby, so no leak} 1060 2960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 3000 0 0 {name=PW3 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 2970 0 0 {name=l251 lab=VDD}
C {lab_pin.sym} 1480 3000 0 0 {name=l252 lab=SBYB}
C {lab_pin.sym} 1520 3030 0 0 {name=l253 lab=WENB}
C {lab_pin.sym} 1520 3000 0 0 {name=l254 lab=VDD}
T {drives the WEN inverter} 1560 2960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3200 0 0 {name=NW1 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3170 0 0 {name=l255 lab=WENB}
C {lab_pin.sym} -20 3200 0 0 {name=l256 lab=GO}
C {lab_pin.sym} 20 3230 0 0 {name=l257 lab=WX1}
C {lab_pin.sym} 20 3200 0 0 {name=l258 lab=VSS}
T {three in series, late input on top} 60 3160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 3200 0 0 {name=NW2 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 3170 0 0 {name=l259 lab=WX1}
C {lab_pin.sym} 480 3200 0 0 {name=l260 lab=C5}
C {lab_pin.sym} 520 3230 0 0 {name=l261 lab=WX2}
C {lab_pin.sym} 520 3200 0 0 {name=l262 lab=VSS}
T {three in series} 560 3160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 3200 0 0 {name=NW3 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 3170 0 0 {name=l263 lab=WX2}
C {lab_pin.sym} 980 3200 0 0 {name=l264 lab=SBYB}
C {lab_pin.sym} 1020 3230 0 0 {name=l265 lab=VSS}
C {lab_pin.sym} 1020 3200 0 0 {name=l266 lab=VSS}
T {three in series} 1060 3160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 3200 0 0 {name=PWEN L=0.5 W=6 nf=2 mult=1 ad=0.87 pd=6.58 as=1.74 ps=13.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 3170 0 0 {name=l267 lab=VDD}
C {lab_pin.sym} 1480 3200 0 0 {name=l268 lab=WENB}
C {lab_pin.sym} 1520 3230 0 0 {name=l269 lab=WEN}
C {lab_pin.sym} 1520 3200 0 0 {name=l270 lab=VDD}
T {off in standby, so L=0.5; drives the decoder PH input and wire} 1560 3160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3400 0 0 {name=NWEN L=0.15 W=1.5 nf=1 mult=1 ad=0.435 pd=3.58 as=0.435 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3370 0 0 {name=l271 lab=WEN}
C {lab_pin.sym} -20 3400 0 0 {name=l272 lab=WENB}
C {lab_pin.sym} 20 3430 0 0 {name=l273 lab=VSS}
C {lab_pin.sym} 20 3400 0 0 {name=l274 lab=VSS}
T {drives the decoder PH input and wire} 60 3360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 3400 0 0 {name=PA1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 3370 0 0 {name=l275 lab=VDD}
C {lab_pin.sym} 480 3400 0 0 {name=l276 lab=GO}
C {lab_pin.sym} 520 3430 0 0 {name=l277 lab=ASTI}
C {lab_pin.sym} 520 3400 0 0 {name=l278 lab=VDD}
T {drives the AST inverter} 560 3360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 3400 0 0 {name=PA2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 3370 0 0 {name=l279 lab=VDD}
C {lab_pin.sym} 980 3400 0 0 {name=l280 lab=C3}
C {lab_pin.sym} 1020 3430 0 0 {name=l281 lab=ASTI}
C {lab_pin.sym} 1020 3400 0 0 {name=l282 lab=VDD}
T {ends the window; drain high in standby, so no leak} 1060 3360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 3400 0 0 {name=PA3 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 3370 0 0 {name=l283 lab=VDD}
C {lab_pin.sym} 1480 3400 0 0 {name=l284 lab=SBYB}
C {lab_pin.sym} 1520 3430 0 0 {name=l285 lab=ASTI}
C {lab_pin.sym} 1520 3400 0 0 {name=l286 lab=VDD}
T {drives the AST inverter} 1560 3360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3600 0 0 {name=NA1 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3570 0 0 {name=l287 lab=ASTI}
C {lab_pin.sym} -20 3600 0 0 {name=l288 lab=GO}
C {lab_pin.sym} 20 3630 0 0 {name=l289 lab=AX1}
C {lab_pin.sym} 20 3600 0 0 {name=l290 lab=VSS}
T {three in series, late input on top} 60 3560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 3600 0 0 {name=NA2 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 3570 0 0 {name=l291 lab=AX1}
C {lab_pin.sym} 480 3600 0 0 {name=l292 lab=C3}
C {lab_pin.sym} 520 3630 0 0 {name=l293 lab=AX2}
C {lab_pin.sym} 520 3600 0 0 {name=l294 lab=VSS}
T {three in series} 560 3560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 3600 0 0 {name=NA3 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 3570 0 0 {name=l295 lab=AX2}
C {lab_pin.sym} 980 3600 0 0 {name=l296 lab=SBYB}
C {lab_pin.sym} 1020 3630 0 0 {name=l297 lab=VSS}
C {lab_pin.sym} 1020 3600 0 0 {name=l298 lab=VSS}
T {three in series} 1060 3560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 3600 0 0 {name=PAST L=0.5 W=8 nf=2 mult=1 ad=1.16 pd=8.58 as=2.32 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 3570 0 0 {name=l299 lab=VDD}
C {lab_pin.sym} 1480 3600 0 0 {name=l300 lab=ASTI}
C {lab_pin.sym} 1520 3630 0 0 {name=l301 lab=AST}
C {lab_pin.sym} 1520 3600 0 0 {name=l302 lab=VDD}
T {off in standby, so L=0.5; drives 16 write drivers and the column wire} 1560 3560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3800 0 0 {name=NAST L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3770 0 0 {name=l303 lab=AST}
C {lab_pin.sym} -20 3800 0 0 {name=l304 lab=ASTI}
C {lab_pin.sym} 20 3830 0 0 {name=l305 lab=VSS}
C {lab_pin.sym} 20 3800 0 0 {name=l306 lab=VSS}
T {drives 16 write drivers and the column wire} 60 3760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 3800 0 0 {name=PASV L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 3770 0 0 {name=l307 lab=VDD}
C {lab_pin.sym} 480 3800 0 0 {name=l308 lab=AST}
C {lab_pin.sym} 520 3830 0 0 {name=l309 lab=ASTV}
C {lab_pin.sym} 520 3800 0 0 {name=l310 lab=VDD}
T {turns the rail switch off and the pull-down on} 560 3760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 3800 0 0 {name=NASV L=0.15 W=3 nf=1 mult=1 ad=0.87 pd=6.58 as=0.87 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 3770 0 0 {name=l311 lab=ASTV}
C {lab_pin.sym} 980 3800 0 0 {name=l312 lab=AST}
C {lab_pin.sym} 1020 3830 0 0 {name=l313 lab=VSS}
C {lab_pin.sym} 1020 3800 0 0 {name=l314 lab=VSS}
T {turns on the long rail switch} 1060 3760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 3800 0 0 {name=MR L=1.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 3770 0 0 {name=l315 lab=VDD}
C {lab_pin.sym} 1480 3800 0 0 {name=l316 lab=SBY}
C {lab_pin.sym} 1520 3830 0 0 {name=l317 lab=VG}
C {lab_pin.sym} 1520 3800 0 0 {name=l318 lab=VDD}
T {reference current, a few uA, off in standby} 1560 3760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 4000 0 0 {name=MU L=0.15 W=32 nf=8 mult=1 ad=4.64 pd=34.32 as=5.8 ps=42.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3970 0 0 {name=l319 lab=VG}
C {lab_pin.sym} -20 4000 0 0 {name=l320 lab=VG}
C {lab_pin.sym} 20 4030 0 0 {name=l321 lab=VR}
C {lab_pin.sym} 20 4000 0 0 {name=l322 lab=VSS}
T {replica of the follower at its working density} 60 3960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 4000 0 0 {name=ML L=0.15 W=24 nf=6 mult=1 ad=3.48 pd=25.74 as=4.64 ps=34.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 3970 0 0 {name=l323 lab=VR}
C {lab_pin.sym} 480 4000 0 0 {name=l324 lab=VR}
C {lab_pin.sym} 520 4030 0 0 {name=l325 lab=VSS}
C {lab_pin.sym} 520 4000 0 0 {name=l326 lab=VSS}
T {wide diode, level a little below the cell trip point} 560 3960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 4000 0 0 {name=MCAP L=2 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 3970 0 0 {name=l327 lab=VSS}
C {lab_pin.sym} 980 4000 0 0 {name=l328 lab=VG}
C {lab_pin.sym} 1020 4030 0 0 {name=l329 lab=VSS}
C {lab_pin.sym} 1020 4000 0 0 {name=l330 lab=VSS}
T {holds VG while the follower's source rises} 1060 3960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 4000 0 0 {name=MS L=0.5 W=24 nf=6 mult=1 ad=3.48 pd=25.74 as=4.64 ps=34.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 3970 0 0 {name=l331 lab=VDD}
C {lab_pin.sym} 1480 4000 0 0 {name=l332 lab=ASTV}
C {lab_pin.sym} 1520 4030 0 0 {name=l333 lab=VF}
C {lab_pin.sym} 1520 4000 0 0 {name=l334 lab=VDD}
T {rail switch, off in standby, so L=0.5; keeps the follower in saturation} 1560 3960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 4200 0 0 {name=MF L=0.15 W=16 nf=4 mult=1 ad=2.32 pd=17.16 as=3.48 ps=25.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 4170 0 0 {name=l335 lab=VF}
C {lab_pin.sym} -20 4200 0 0 {name=l336 lab=VG}
C {lab_pin.sym} 20 4230 0 0 {name=l337 lab=VLW}
C {lab_pin.sym} 20 4200 0 0 {name=l338 lab=VSS}
T {follower, charges 16 zero bitlines in about 0.5 ns} 60 4160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 4200 0 0 {name=MC L=0.15 W=1.2 nf=1 mult=1 ad=0.348 pd=2.98 as=0.348 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 4170 0 0 {name=l339 lab=VLW}
C {lab_pin.sym} 480 4200 0 0 {name=l340 lab=VDD}
C {lab_pin.sym} 520 4230 0 0 {name=l341 lab=VSS}
C {lab_pin.sym} 520 4200 0 0 {name=l342 lab=VSS}
T {load of the follower, sets its offset} 560 4160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 4200 0 0 {name=MPD L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 4170 0 0 {name=l343 lab=VLW}
C {lab_pin.sym} 980 4200 0 0 {name=l344 lab=ASTV}
C {lab_pin.sym} 1020 4230 0 0 {name=l345 lab=VSS}
C {lab_pin.sym} 1020 4200 0 0 {name=l346 lab=VSS}
T {pull-down outside the window and in standby} 1060 4160 0 0 0.2 0.2 {}
