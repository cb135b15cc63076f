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
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=PSB L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=SBY}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=SBYB}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {minimum} 60 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=NSB L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l5 lab=SBYB}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=SBY}
C {lab_pin.sym} 520 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 520 0 0 0 {name=l8 lab=VSS}
T {minimum} 560 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=PD1 L=1 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 980 0 0 0 {name=l10 lab=WPH}
C {lab_pin.sym} 1020 30 0 0 {name=l11 lab=D1}
C {lab_pin.sym} 1020 0 0 0 {name=l12 lab=VDD}
T {long channel, sets the pulse delay} 1060 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=ND1 L=1 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l13 lab=D1}
C {lab_pin.sym} 1480 0 0 0 {name=l14 lab=WPH}
C {lab_pin.sym} 1520 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1520 0 0 0 {name=l16 lab=VSS}
T {long channel, sets the pulse delay} 1560 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=PD2 L=1 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=D1}
C {lab_pin.sym} 20 230 0 0 {name=l19 lab=D2}
C {lab_pin.sym} 20 200 0 0 {name=l20 lab=VDD}
T {long channel, sets the pulse delay} 60 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=ND2 L=1 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 170 0 0 {name=l21 lab=D2}
C {lab_pin.sym} 480 200 0 0 {name=l22 lab=D1}
C {lab_pin.sym} 520 230 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 520 200 0 0 {name=l24 lab=VSS}
T {long channel, sets the pulse delay} 560 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=PD3 L=1 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 980 200 0 0 {name=l26 lab=D2}
C {lab_pin.sym} 1020 230 0 0 {name=l27 lab=D3}
C {lab_pin.sym} 1020 200 0 0 {name=l28 lab=VDD}
T {long channel, sets the pulse delay} 1060 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=ND3 L=1 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 170 0 0 {name=l29 lab=D3}
C {lab_pin.sym} 1480 200 0 0 {name=l30 lab=D2}
C {lab_pin.sym} 1520 230 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 1520 200 0 0 {name=l32 lab=VSS}
T {long channel, sets the pulse delay} 1560 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=PD4 L=1 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} -20 400 0 0 {name=l34 lab=D3}
C {lab_pin.sym} 20 430 0 0 {name=l35 lab=D4}
C {lab_pin.sym} 20 400 0 0 {name=l36 lab=VDD}
T {long channel, sets the pulse delay} 60 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 400 0 0 {name=ND4 L=1 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 370 0 0 {name=l37 lab=D4}
C {lab_pin.sym} 480 400 0 0 {name=l38 lab=D3}
C {lab_pin.sym} 520 430 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 520 400 0 0 {name=l40 lab=VSS}
T {long channel, sets the pulse delay} 560 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 400 0 0 {name=PD5 L=1 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 370 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 980 400 0 0 {name=l42 lab=D4}
C {lab_pin.sym} 1020 430 0 0 {name=l43 lab=D5}
C {lab_pin.sym} 1020 400 0 0 {name=l44 lab=VDD}
T {long channel, sets the pulse delay} 1060 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 400 0 0 {name=ND5 L=1 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 370 0 0 {name=l45 lab=D5}
C {lab_pin.sym} 1480 400 0 0 {name=l46 lab=D4}
C {lab_pin.sym} 1520 430 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1520 400 0 0 {name=l48 lab=VSS}
T {long channel, sets the pulse delay} 1560 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=PW1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=WPH}
C {lab_pin.sym} 20 630 0 0 {name=l51 lab=WENB}
C {lab_pin.sym} 20 600 0 0 {name=l52 lab=VDD}
T {drives the WEN inverter} 60 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 600 0 0 {name=PW2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 570 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 480 600 0 0 {name=l54 lab=D5}
C {lab_pin.sym} 520 630 0 0 {name=l55 lab=WENB}
C {lab_pin.sym} 520 600 0 0 {name=l56 lab=VDD}
T {drives the WEN inverter} 560 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 600 0 0 {name=PW3 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 980 600 0 0 {name=l58 lab=SBYB}
C {lab_pin.sym} 1020 630 0 0 {name=l59 lab=WENB}
C {lab_pin.sym} 1020 600 0 0 {name=l60 lab=VDD}
T {drives the WEN inverter} 1060 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=NW1 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 570 0 0 {name=l61 lab=WENB}
C {lab_pin.sym} 1480 600 0 0 {name=l62 lab=WPH}
C {lab_pin.sym} 1520 630 0 0 {name=l63 lab=WX1}
C {lab_pin.sym} 1520 600 0 0 {name=l64 lab=VSS}
T {three in series} 1560 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=NW2 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l65 lab=WX1}
C {lab_pin.sym} -20 800 0 0 {name=l66 lab=D5}
C {lab_pin.sym} 20 830 0 0 {name=l67 lab=WX2}
C {lab_pin.sym} 20 800 0 0 {name=l68 lab=VSS}
T {three in series} 60 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 800 0 0 {name=NW3 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 770 0 0 {name=l69 lab=WX2}
C {lab_pin.sym} 480 800 0 0 {name=l70 lab=SBYB}
C {lab_pin.sym} 520 830 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 520 800 0 0 {name=l72 lab=VSS}
T {three in series} 560 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 800 0 0 {name=PWEN L=0.15 W=3 nf=1 mult=1 ad=0.87 pd=6.58 as=0.87 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 770 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 980 800 0 0 {name=l74 lab=WENB}
C {lab_pin.sym} 1020 830 0 0 {name=l75 lab=WEN}
C {lab_pin.sym} 1020 800 0 0 {name=l76 lab=VDD}
T {drives the decoder PH input and wire} 1060 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 800 0 0 {name=NWEN L=0.15 W=1.5 nf=1 mult=1 ad=0.435 pd=3.58 as=0.435 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 770 0 0 {name=l77 lab=WEN}
C {lab_pin.sym} 1480 800 0 0 {name=l78 lab=WENB}
C {lab_pin.sym} 1520 830 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 1520 800 0 0 {name=l80 lab=VSS}
T {drives the decoder PH input and wire} 1560 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=PA1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} -20 1000 0 0 {name=l82 lab=WPH}
C {lab_pin.sym} 20 1030 0 0 {name=l83 lab=ASTI}
C {lab_pin.sym} 20 1000 0 0 {name=l84 lab=VDD}
T {drives the AST inverter} 60 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1000 0 0 {name=PA2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 970 0 0 {name=l85 lab=VDD}
C {lab_pin.sym} 480 1000 0 0 {name=l86 lab=D3}
C {lab_pin.sym} 520 1030 0 0 {name=l87 lab=ASTI}
C {lab_pin.sym} 520 1000 0 0 {name=l88 lab=VDD}
T {drives the AST inverter} 560 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1000 0 0 {name=PA3 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 970 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 980 1000 0 0 {name=l90 lab=SBYB}
C {lab_pin.sym} 1020 1030 0 0 {name=l91 lab=ASTI}
C {lab_pin.sym} 1020 1000 0 0 {name=l92 lab=VDD}
T {drives the AST inverter} 1060 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1000 0 0 {name=NA1 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 970 0 0 {name=l93 lab=ASTI}
C {lab_pin.sym} 1480 1000 0 0 {name=l94 lab=WPH}
C {lab_pin.sym} 1520 1030 0 0 {name=l95 lab=AX1}
C {lab_pin.sym} 1520 1000 0 0 {name=l96 lab=VSS}
T {three in series} 1560 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=NA2 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l97 lab=AX1}
C {lab_pin.sym} -20 1200 0 0 {name=l98 lab=D3}
C {lab_pin.sym} 20 1230 0 0 {name=l99 lab=AX2}
C {lab_pin.sym} 20 1200 0 0 {name=l100 lab=VSS}
T {three in series} 60 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1200 0 0 {name=NA3 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1170 0 0 {name=l101 lab=AX2}
C {lab_pin.sym} 480 1200 0 0 {name=l102 lab=SBYB}
C {lab_pin.sym} 520 1230 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 520 1200 0 0 {name=l104 lab=VSS}
T {three in series} 560 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1200 0 0 {name=PAST L=0.15 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 0 {name=l105 lab=VDD}
C {lab_pin.sym} 980 1200 0 0 {name=l106 lab=ASTI}
C {lab_pin.sym} 1020 1230 0 0 {name=l107 lab=AST}
C {lab_pin.sym} 1020 1200 0 0 {name=l108 lab=VDD}
T {drives 16 write drivers and the column wire} 1060 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1200 0 0 {name=NAST L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1170 0 0 {name=l109 lab=AST}
C {lab_pin.sym} 1480 1200 0 0 {name=l110 lab=ASTI}
C {lab_pin.sym} 1520 1230 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 1520 1200 0 0 {name=l112 lab=VSS}
T {drives 16 write drivers and the column wire} 1560 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=PASV L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=l113 lab=VDD}
C {lab_pin.sym} -20 1400 0 0 {name=l114 lab=AST}
C {lab_pin.sym} 20 1430 0 0 {name=l115 lab=ASTV}
C {lab_pin.sym} 20 1400 0 0 {name=l116 lab=VDD}
T {drives the rail switch and pull-down gates} 60 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1400 0 0 {name=NASV L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1370 0 0 {name=l117 lab=ASTV}
C {lab_pin.sym} 480 1400 0 0 {name=l118 lab=AST}
C {lab_pin.sym} 520 1430 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 520 1400 0 0 {name=l120 lab=VSS}
T {drives the rail switch and pull-down gates} 560 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1400 0 0 {name=MR L=1.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1370 0 0 {name=l121 lab=VDD}
C {lab_pin.sym} 980 1400 0 0 {name=l122 lab=SBY}
C {lab_pin.sym} 1020 1430 0 0 {name=l123 lab=VG}
C {lab_pin.sym} 1020 1400 0 0 {name=l124 lab=VDD}
T {reference current, a few uA, off in standby} 1060 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1400 0 0 {name=MU L=0.15 W=32 nf=8 mult=1 ad=4.64 pd=34.32 as=5.8 ps=42.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1370 0 0 {name=l125 lab=VG}
C {lab_pin.sym} 1480 1400 0 0 {name=l126 lab=VG}
C {lab_pin.sym} 1520 1430 0 0 {name=l127 lab=VR}
C {lab_pin.sym} 1520 1400 0 0 {name=l128 lab=VSS}
T {replica of the follower at its working density} 1560 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=ML L=0.15 W=24 nf=6 mult=1 ad=3.48 pd=25.74 as=4.64 ps=34.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l129 lab=VR}
C {lab_pin.sym} -20 1600 0 0 {name=l130 lab=VR}
C {lab_pin.sym} 20 1630 0 0 {name=l131 lab=VSS}
C {lab_pin.sym} 20 1600 0 0 {name=l132 lab=VSS}
T {wide diode, level a little below the cell trip point} 60 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1600 0 0 {name=MCAP L=2 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1570 0 0 {name=l133 lab=VSS}
C {lab_pin.sym} 480 1600 0 0 {name=l134 lab=VG}
C {lab_pin.sym} 520 1630 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 520 1600 0 0 {name=l136 lab=VSS}
T {holds VG while the follower's source rises} 560 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1600 0 0 {name=MS L=0.15 W=16 nf=4 mult=1 ad=2.32 pd=17.16 as=3.48 ps=25.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1570 0 0 {name=l137 lab=VDD}
C {lab_pin.sym} 980 1600 0 0 {name=l138 lab=ASTV}
C {lab_pin.sym} 1020 1630 0 0 {name=l139 lab=VF}
C {lab_pin.sym} 1020 1600 0 0 {name=l140 lab=VDD}
T {rail switch, wide so the follower sees VDD} 1060 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1600 0 0 {name=MF L=0.15 W=16 nf=4 mult=1 ad=2.32 pd=17.16 as=3.48 ps=25.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1570 0 0 {name=l141 lab=VF}
C {lab_pin.sym} 1480 1600 0 0 {name=l142 lab=VG}
C {lab_pin.sym} 1520 1630 0 0 {name=l143 lab=VLW}
C {lab_pin.sym} 1520 1600 0 0 {name=l144 lab=VSS}
T {follower, charges 16 zero bitlines in about 0.5 ns} 1560 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=MC L=0.15 W=1.2 nf=1 mult=1 ad=0.348 pd=2.98 as=0.348 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l145 lab=VLW}
C {lab_pin.sym} -20 1800 0 0 {name=l146 lab=VDD}
C {lab_pin.sym} 20 1830 0 0 {name=l147 lab=VSS}
C {lab_pin.sym} 20 1800 0 0 {name=l148 lab=VSS}
T {load of the follower, sets its offset} 60 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1800 0 0 {name=MPD L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1770 0 0 {name=l149 lab=VLW}
C {lab_pin.sym} 480 1800 0 0 {name=l150 lab=ASTV}
C {lab_pin.sym} 520 1830 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} 520 1800 0 0 {name=l152 lab=VSS}
T {pull-down outside the window and in standby} 560 1760 0 0 0.2 0.2 {}
