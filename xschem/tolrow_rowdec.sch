v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=A[3:0]}
C {ipin.sym} -400 -370 0 0 {name=p2 lab=PH}
C {ipin.sym} -400 -430 0 0 {name=p7 lab=SBY}
C {opin.sym} -400 -340 0 0 {name=p3 lab=SEL[15:0]}
C {opin.sym} -400 -310 0 0 {name=p4 lab=WL[15:0]}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=PA[3:0] L=0.25 W=1.26 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=A[3:0]}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=A_B[3:0]}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {off in standby with the row inputs parked high, so 0.25 um long and wider to keep the A_B edge} 60 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=NA[3:0] L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l5 lab=A_B[3:0]}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=A[3:0]}
C {lab_pin.sym} 520 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 520 0 0 0 {name=l8 lab=VSS}
T {minimum inverter} 560 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=PL1[3:0] L=0.25 W=1.26 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 980 0 0 0 {name=l10 lab=A[1],A[1],A_B[1],A_B[1]}
C {lab_pin.sym} 1020 30 0 0 {name=l11 lab=DL_B[3:0]}
C {lab_pin.sym} 1020 0 0 0 {name=l12 lab=VDD}
T {NAND2, four NOR3 inputs and 16 rows of wire; the parked output is low in standby, so 0.25 um long} 1060 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=PL0[3:0] L=0.25 W=1.26 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 1480 0 0 0 {name=l14 lab=A[0],A_B[0],A[0],A_B[0]}
C {lab_pin.sym} 1520 30 0 0 {name=l15 lab=DL_B[3:0]}
C {lab_pin.sym} 1520 0 0 0 {name=l16 lab=VDD}
T {NAND2 pull-up, 0.25 um long as PL1} 1560 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=NL1[3:0] L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l17 lab=DL_B[3:0]}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=A[1],A[1],A_B[1],A_B[1]}
C {lab_pin.sym} 20 230 0 0 {name=l19 lab=XL[3:0]}
C {lab_pin.sym} 20 200 0 0 {name=l20 lab=VSS}
T {NAND2 stack, twice minimum} 60 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=NL0[3:0] L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 170 0 0 {name=l21 lab=XL[3:0]}
C {lab_pin.sym} 480 200 0 0 {name=l22 lab=A[0],A_B[0],A[0],A_B[0]}
C {lab_pin.sym} 520 230 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 520 200 0 0 {name=l24 lab=VSS}
T {NAND2 stack, twice minimum} 560 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=PH1[3:0] L=0.25 W=1.26 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 980 200 0 0 {name=l26 lab=A[3],A[3],A_B[3],A_B[3]}
C {lab_pin.sym} 1020 230 0 0 {name=l27 lab=DH_B[3:0]}
C {lab_pin.sym} 1020 200 0 0 {name=l28 lab=VDD}
T {NAND2, four NOR3 inputs and 16 rows of wire; the parked output is low in standby, so 0.25 um long} 1060 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 200 0 0 {name=PH0[3:0] L=0.25 W=1.26 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 170 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 1480 200 0 0 {name=l30 lab=A[2],A_B[2],A[2],A_B[2]}
C {lab_pin.sym} 1520 230 0 0 {name=l31 lab=DH_B[3:0]}
C {lab_pin.sym} 1520 200 0 0 {name=l32 lab=VDD}
T {NAND2 pull-up, 0.25 um long as PH1} 1560 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=NH1[3:0] L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l33 lab=DH_B[3:0]}
C {lab_pin.sym} -20 400 0 0 {name=l34 lab=A[3],A[3],A_B[3],A_B[3]}
C {lab_pin.sym} 20 430 0 0 {name=l35 lab=XH[3:0]}
C {lab_pin.sym} 20 400 0 0 {name=l36 lab=VSS}
T {NAND2 stack, twice minimum} 60 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 400 0 0 {name=NH0[3:0] L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 370 0 0 {name=l37 lab=XH[3:0]}
C {lab_pin.sym} 480 400 0 0 {name=l38 lab=A[2],A_B[2],A[2],A_B[2]}
C {lab_pin.sym} 520 430 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 520 400 0 0 {name=l40 lab=VSS}
T {NAND2 stack, twice minimum} 560 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 400 0 0 {name=PP L=0.15 W=3 nf=2 mult=1 ad=0.435 pd=3.58 as=0.87 ps=7.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 370 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 980 400 0 0 {name=l42 lab=PH}
C {lab_pin.sym} 1020 430 0 0 {name=l43 lab=PH_B}
C {lab_pin.sym} 1020 400 0 0 {name=l44 lab=VDD}
T {drives 16 NOR3 inputs, about 45 fF with wire} 1060 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 400 0 0 {name=NP L=0.15 W=3 nf=2 mult=1 ad=0.435 pd=3.58 as=0.87 ps=7.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 370 0 0 {name=l45 lab=PH_B}
C {lab_pin.sym} 1480 400 0 0 {name=l46 lab=PH}
C {lab_pin.sym} 1520 430 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1520 400 0 0 {name=l48 lab=VSS}
T {its fall starts every wordline; drives the longer PS0 gates} 1560 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=PS2[15:0] L=0.15 W=1.5 nf=1 mult=1 ad=0.435 pd=3.58 as=0.435 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=DH_B[3:0]*4}
C {lab_pin.sym} 20 630 0 0 {name=l51 lab=S1[15:0]}
C {lab_pin.sym} 20 600 0 0 {name=l52 lab=VDD}
T {three in series, drives SEL with the foot and driver inputs} 60 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 600 0 0 {name=PS1[15:0] L=0.15 W=1.5 nf=1 mult=1 ad=0.435 pd=3.58 as=0.435 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 570 0 0 {name=l53 lab=S1[15:0]}
C {lab_pin.sym} 480 600 0 0 {name=l54 lab=DL_B[3:0],DL_B[3:0],DL_B[3:0],DL_B[3:0]}
C {lab_pin.sym} 520 630 0 0 {name=l55 lab=S2[15:0]}
C {lab_pin.sym} 520 600 0 0 {name=l56 lab=VDD}
T {three in series} 560 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 600 0 0 {name=PS0[15:0] L=0.18 W=1.5 nf=1 mult=1 ad=0.435 pd=3.58 as=0.435 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=l57 lab=S2[15:0]}
C {lab_pin.sym} 980 600 0 0 {name=l58 lab=PH_B}
C {lab_pin.sym} 1020 630 0 0 {name=l59 lab=SEL[15:0]}
C {lab_pin.sym} 1020 600 0 0 {name=l60 lab=VDD}
T {late input nearest the output; the parked row has it off across the full supply, so 0.18 um long (about 2 nA at ff and 85 C), where 0.25 um loaded PH_B enough to cut the write pulse gap by 75 ps} 1060 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=NS2[15:0] L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 570 0 0 {name=l61 lab=SEL[15:0]}
C {lab_pin.sym} 1480 600 0 0 {name=l62 lab=DH_B[3:0]*4}
C {lab_pin.sym} 1520 630 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1520 600 0 0 {name=l64 lab=VSS}
T {minimum, parallel pull-down} 1560 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=NS1[15:0] L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l65 lab=SEL[15:0]}
C {lab_pin.sym} -20 800 0 0 {name=l66 lab=DL_B[3:0],DL_B[3:0],DL_B[3:0],DL_B[3:0]}
C {lab_pin.sym} 20 830 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 20 800 0 0 {name=l68 lab=VSS}
T {minimum, parallel pull-down} 60 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 800 0 0 {name=NS0[15:0] L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 770 0 0 {name=l69 lab=SEL[15:0]}
C {lab_pin.sym} 480 800 0 0 {name=l70 lab=PH_B}
C {lab_pin.sym} 520 830 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 520 800 0 0 {name=l72 lab=VSS}
T {minimum, parallel pull-down} 560 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 800 0 0 {name=PD1[15:0] L=0.15 W=1.2 nf=1 mult=1 ad=0.348 pd=2.98 as=0.348 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 770 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 980 800 0 0 {name=l74 lab=SEL[15:0]}
C {lab_pin.sym} 1020 830 0 0 {name=l75 lab=WL_B[15:0]}
C {lab_pin.sym} 1020 800 0 0 {name=l76 lab=VDD}
T {fanout of about four into the last stage} 1060 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 800 0 0 {name=ND1[15:0] L=0.15 W=0.6 nf=1 mult=1 ad=0.174 pd=1.78 as=0.174 ps=1.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 770 0 0 {name=l77 lab=WL_B[15:0]}
C {lab_pin.sym} 1480 800 0 0 {name=l78 lab=SEL[15:0]}
C {lab_pin.sym} 1520 830 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 1520 800 0 0 {name=l80 lab=VSS}
T {fanout of about four into the last stage} 1560 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=PD2[15:0] L=0.15 W=3 nf=2 mult=1 ad=0.435 pd=3.58 as=0.87 ps=7.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l81 lab=VWL}
C {lab_pin.sym} -20 1000 0 0 {name=l82 lab=WL_B[15:0]}
C {lab_pin.sym} 20 1030 0 0 {name=l83 lab=WL[15:0]}
C {lab_pin.sym} 20 1000 0 0 {name=l84 lab=VDD}
T {16 cell gates and the row wire, 20 to 30 fF} 60 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1000 0 0 {name=ND2[15:0] L=0.15 W=1.5 nf=2 mult=1 ad=0.2175 pd=2.08 as=0.435 ps=4.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 970 0 0 {name=l85 lab=WL[15:0]}
C {lab_pin.sym} 480 1000 0 0 {name=l86 lab=WL_B[15:0]}
C {lab_pin.sym} 520 1030 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 520 1000 0 0 {name=l88 lab=VSS}
T {holds unselected wordlines low} 560 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1000 0 0 {name=PW L=0.35 W=64 nf=16 mult=1 ad=9.28 pd=68.64 as=10.44 ps=77.22 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 970 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 980 1000 0 0 {name=l90 lab=SBY}
C {lab_pin.sym} 1020 1030 0 0 {name=l91 lab=VWL}
C {lab_pin.sym} 1020 1000 0 0 {name=l92 lab=VDD}
T {header, off in standby and leaks about 0.1 nA there; 64 um wide, because at 32 um the write at ss_cold took 55 ps longer than without a header and at 64 um 30 ps} 1060 960 0 0 0.2 0.2 {}
