* tolrow_macro: array, both row decoders, write port and read sense behind input buffers

.subckt tolrow_inbuf A SBY Y VDD VSS
* NOR with SBY, so that Y is parked high in standby; the SBY device is off across the full supply
* there when A is low, so it is 0.25 um long
xps X SBY VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=2.52 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xp1 M A X VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xn1 M A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xns M SBY VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* one decoder predecode stage or one write driver, about 5 fF
xp2 Y M VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xn2 Y M VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends tolrow_inbuf

.subckt tolrow_inbuf_low A Y VDD VSS
* low in standby, so the output PMOS is 0.25 um long and wider
xp1 M A VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn1 M A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* the pulse generator or 16 NOR3 inputs, about 40 fF
xp2 Y M VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=7.56 ad=2.192 as=2.192 pd=15.7 ps=15.7
xn2 Y M VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.52 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
.ends tolrow_inbuf_low

.subckt tolrow_inbuf_high A Y VDD VSS
* high in standby, so the first PMOS is 0.25 um long and wider
xp1 M A VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xn1 M A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* a spine to 16 columns, the parked buffers and the headers, about 60 fF
xp2 Y M VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=5.04 ad=1.462 as=1.462 pd=10.66 ps=10.66
xn2 Y M VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.52 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
.ends tolrow_inbuf_high

.subckt tolrow_macro WROW3 WROW2 WROW1 WROW0 WDATA15 WDATA14 WDATA13 WDATA12 WDATA11 WDATA10 WDATA9 WDATA8 WDATA7 WDATA6 WDATA5 WDATA4 WDATA3 WDATA2 WDATA1 WDATA0 WPH RROW3 RROW2 RROW1 RROW0 RPH PRE_B SBY
+ SO15 SO14 SO13 SO12 SO11 SO10 SO9 SO8 SO7 SO6 SO5 SO4 SO3 SO2 SO1 SO0 VDD VSS

* input buffers on VDD, so that input charging is counted in the macro supply

* write row and data, parked in standby
xin_wrow3 WROW3 sby_i wrow3_i VDD VSS tolrow_inbuf
xin_wrow2 WROW2 sby_i wrow2_i VDD VSS tolrow_inbuf
xin_wrow1 WROW1 sby_i wrow1_i VDD VSS tolrow_inbuf
xin_wrow0 WROW0 sby_i wrow0_i VDD VSS tolrow_inbuf
xin_wdata15 WDATA15 sby_i wdata15_i VDD VSS tolrow_inbuf
xin_wdata14 WDATA14 sby_i wdata14_i VDD VSS tolrow_inbuf
xin_wdata13 WDATA13 sby_i wdata13_i VDD VSS tolrow_inbuf
xin_wdata12 WDATA12 sby_i wdata12_i VDD VSS tolrow_inbuf
xin_wdata11 WDATA11 sby_i wdata11_i VDD VSS tolrow_inbuf
xin_wdata10 WDATA10 sby_i wdata10_i VDD VSS tolrow_inbuf
xin_wdata9 WDATA9 sby_i wdata9_i VDD VSS tolrow_inbuf
xin_wdata8 WDATA8 sby_i wdata8_i VDD VSS tolrow_inbuf
xin_wdata7 WDATA7 sby_i wdata7_i VDD VSS tolrow_inbuf
xin_wdata6 WDATA6 sby_i wdata6_i VDD VSS tolrow_inbuf
xin_wdata5 WDATA5 sby_i wdata5_i VDD VSS tolrow_inbuf
xin_wdata4 WDATA4 sby_i wdata4_i VDD VSS tolrow_inbuf
xin_wdata3 WDATA3 sby_i wdata3_i VDD VSS tolrow_inbuf
xin_wdata2 WDATA2 sby_i wdata2_i VDD VSS tolrow_inbuf
xin_wdata1 WDATA1 sby_i wdata1_i VDD VSS tolrow_inbuf
xin_wdata0 WDATA0 sby_i wdata0_i VDD VSS tolrow_inbuf

* write phase
xin_wph WPH wph_i VDD VSS tolrow_inbuf_low

* read row, parked in standby
xin_rrow3 RROW3 sby_i rrow3_i VDD VSS tolrow_inbuf
xin_rrow2 RROW2 sby_i rrow2_i VDD VSS tolrow_inbuf
xin_rrow1 RROW1 sby_i rrow1_i VDD VSS tolrow_inbuf
xin_rrow0 RROW0 sby_i rrow0_i VDD VSS tolrow_inbuf

* read phase, precharge and standby
xin_rph RPH rph_i VDD VSS tolrow_inbuf_low
xin_pre_b PRE_B pre_b_i VDD VSS tolrow_inbuf_high
xin_sby SBY sby_i VDD VSS tolrow_inbuf_high

* write port: decoder, pulse generator and one driver a bitline
xwdec wrow3_i wrow2_i wrow1_i wrow0_i WEN sby_i
+ SEL15 SEL14 SEL13 SEL12 SEL11 SEL10 SEL9 SEL8 SEL7 SEL6 SEL5 SEL4 SEL3 SEL2 SEL1 SEL0
+ WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0 VDD VSS tolrow_rowdec
xwpulse wph_i sby_i WEN AST VLW VDD VSS tolrow_wpulse
xwdrv0 wdata0_i AST sby_i VLW WBL0 VDD VSS tolrow_wdrv
xwdrv1 wdata1_i AST sby_i VLW WBL1 VDD VSS tolrow_wdrv
xwdrv2 wdata2_i AST sby_i VLW WBL2 VDD VSS tolrow_wdrv
xwdrv3 wdata3_i AST sby_i VLW WBL3 VDD VSS tolrow_wdrv
xwdrv4 wdata4_i AST sby_i VLW WBL4 VDD VSS tolrow_wdrv
xwdrv5 wdata5_i AST sby_i VLW WBL5 VDD VSS tolrow_wdrv
xwdrv6 wdata6_i AST sby_i VLW WBL6 VDD VSS tolrow_wdrv
xwdrv7 wdata7_i AST sby_i VLW WBL7 VDD VSS tolrow_wdrv
xwdrv8 wdata8_i AST sby_i VLW WBL8 VDD VSS tolrow_wdrv
xwdrv9 wdata9_i AST sby_i VLW WBL9 VDD VSS tolrow_wdrv
xwdrv10 wdata10_i AST sby_i VLW WBL10 VDD VSS tolrow_wdrv
xwdrv11 wdata11_i AST sby_i VLW WBL11 VDD VSS tolrow_wdrv
xwdrv12 wdata12_i AST sby_i VLW WBL12 VDD VSS tolrow_wdrv
xwdrv13 wdata13_i AST sby_i VLW WBL13 VDD VSS tolrow_wdrv
xwdrv14 wdata14_i AST sby_i VLW WBL14 VDD VSS tolrow_wdrv
xwdrv15 wdata15_i AST sby_i VLW WBL15 VDD VSS tolrow_wdrv

* read port, one sense a bitline; its row selects only load the decoder
xrdec rrow3_i rrow2_i rrow1_i rrow0_i rph_i sby_i
+ RSEL15 RSEL14 RSEL13 RSEL12 RSEL11 RSEL10 RSEL9 RSEL8 RSEL7 RSEL6 RSEL5 RSEL4 RSEL3 RSEL2 RSEL1 RSEL0
+ RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 VDD VSS tolrow_rowdec
xsense0 pre_b_i sby_i RBL0 SO0 VDD VSS tolrow_rsense
xsense1 pre_b_i sby_i RBL1 SO1 VDD VSS tolrow_rsense
xsense2 pre_b_i sby_i RBL2 SO2 VDD VSS tolrow_rsense
xsense3 pre_b_i sby_i RBL3 SO3 VDD VSS tolrow_rsense
xsense4 pre_b_i sby_i RBL4 SO4 VDD VSS tolrow_rsense
xsense5 pre_b_i sby_i RBL5 SO5 VDD VSS tolrow_rsense
xsense6 pre_b_i sby_i RBL6 SO6 VDD VSS tolrow_rsense
xsense7 pre_b_i sby_i RBL7 SO7 VDD VSS tolrow_rsense
xsense8 pre_b_i sby_i RBL8 SO8 VDD VSS tolrow_rsense
xsense9 pre_b_i sby_i RBL9 SO9 VDD VSS tolrow_rsense
xsense10 pre_b_i sby_i RBL10 SO10 VDD VSS tolrow_rsense
xsense11 pre_b_i sby_i RBL11 SO11 VDD VSS tolrow_rsense
xsense12 pre_b_i sby_i RBL12 SO12 VDD VSS tolrow_rsense
xsense13 pre_b_i sby_i RBL13 SO13 VDD VSS tolrow_rsense
xsense14 pre_b_i sby_i RBL14 SO14 VDD VSS tolrow_rsense
xsense15 pre_b_i sby_i RBL15 SO15 VDD VSS tolrow_rsense

* array
xarray WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15 RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+ sby_i VLW VDD VSS tolrow_array

* bitline spines, 10 um of metal2 from the array's edge to the write drivers and to the sense at
* 0.12 fF/um
cwbl0 WBL0 VSS 1.2f
cwbl1 WBL1 VSS 1.2f
cwbl2 WBL2 VSS 1.2f
cwbl3 WBL3 VSS 1.2f
cwbl4 WBL4 VSS 1.2f
cwbl5 WBL5 VSS 1.2f
cwbl6 WBL6 VSS 1.2f
cwbl7 WBL7 VSS 1.2f
cwbl8 WBL8 VSS 1.2f
cwbl9 WBL9 VSS 1.2f
cwbl10 WBL10 VSS 1.2f
cwbl11 WBL11 VSS 1.2f
cwbl12 WBL12 VSS 1.2f
cwbl13 WBL13 VSS 1.2f
cwbl14 WBL14 VSS 1.2f
cwbl15 WBL15 VSS 1.2f
crbl0 RBL0 VSS 1.2f
crbl1 RBL1 VSS 1.2f
crbl2 RBL2 VSS 1.2f
crbl3 RBL3 VSS 1.2f
crbl4 RBL4 VSS 1.2f
crbl5 RBL5 VSS 1.2f
crbl6 RBL6 VSS 1.2f
crbl7 RBL7 VSS 1.2f
crbl8 RBL8 VSS 1.2f
crbl9 RBL9 VSS 1.2f
crbl10 RBL10 VSS 1.2f
crbl11 RBL11 VSS 1.2f
crbl12 RBL12 VSS 1.2f
crbl13 RBL13 VSS 1.2f
crbl14 RBL14 VSS 1.2f
crbl15 RBL15 VSS 1.2f

* periphery wires: spines across 16 columns of about 3 um, metal1 at 0.1 fF/um
cwen WEN VSS 10f
cast AST VSS 6f
cvlw VLW VSS 6f
cpre pre_b_i VSS 6f
* SBY also runs to the 24 parked input buffers and both decoder headers, about 100 um more
csby sby_i VSS 22f
.ends tolrow_macro
