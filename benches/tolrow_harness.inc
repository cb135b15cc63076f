* supplies
Vdd VDD 0 {vdd}
Vddl VDDL 0 {vdd}

* sequencer
aseq [ CLK RST_N STBY WE WA3 WA2 WA1 WA0 WD15 WD14 WD13 WD12 WD11 WD10 WD9 WD8 WD7 WD6 WD5 WD4 WD3
+ WD2 WD1 WD0 RE RA3 RA2 RA1 RA0 SO15_D SO14_D SO13_D SO12_D SO11_D SO10_D SO9_D SO8_D SO7_D SO6_D
+ SO5_D SO4_D SO3_D SO2_D SO1_D SO0_D ]
+ [ RD15 RD14 RD13 RD12 RD11 RD10 RD9 RD8 RD7 RD6 RD5 RD4 RD3 RD2 RD1 RD0 COLL READY WROW3_C WROW2_C
+ WROW1_C WROW0_C WDATA15_C WDATA14_C WDATA13_C WDATA12_C WDATA11_C WDATA10_C WDATA9_C WDATA8_C
+ WDATA7_C WDATA6_C WDATA5_C WDATA4_C WDATA3_C WDATA2_C WDATA1_C WDATA0_C WPH_C RROW3_C RROW2_C
+ RROW1_C RROW0_C RPH_C PRE_B_C SBY_C ] seq
.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/tolrow_seq.vvp"] delay=100p

* routed clock-to-output delays of the sequencer, from the flow
* d_cosim keeps its own 100 ps, because 1 ps ended in time reversal errors in the Icarus shim. The figures in
* seq_delays.inc already have those 100 ps taken off, so each output reaches its bridge after its routed
* delay. The bridge and the buffer on VDDL add about 0.1 ns more to every output.
.include $ROOT/benches/seq_delays.inc
.model dly_wrow d_buffer(rise_delay={seq_wrow_rise} fall_delay={seq_wrow_fall} input_load=1e-15)
.model dly_wdata d_buffer(rise_delay={seq_wdata_rise} fall_delay={seq_wdata_fall} input_load=1e-15)
.model dly_wph d_buffer(rise_delay={seq_wph_rise} fall_delay={seq_wph_fall} input_load=1e-15)
.model dly_rrow d_buffer(rise_delay={seq_rrow_rise} fall_delay={seq_rrow_fall} input_load=1e-15)
.model dly_rph d_buffer(rise_delay={seq_rph_rise} fall_delay={seq_rph_fall} input_load=1e-15)
.model dly_pre_b d_buffer(rise_delay={seq_pre_b_rise} fall_delay={seq_pre_b_fall} input_load=1e-15)
.model dly_sby d_buffer(rise_delay={seq_sby_rise} fall_delay={seq_sby_fall} input_load=1e-15)
adly_wrow3 WROW3_C WROW3_Q dly_wrow
adly_wrow2 WROW2_C WROW2_Q dly_wrow
adly_wrow1 WROW1_C WROW1_Q dly_wrow
adly_wrow0 WROW0_C WROW0_Q dly_wrow
adly_wdata15 WDATA15_C WDATA15_Q dly_wdata
adly_wdata14 WDATA14_C WDATA14_Q dly_wdata
adly_wdata13 WDATA13_C WDATA13_Q dly_wdata
adly_wdata12 WDATA12_C WDATA12_Q dly_wdata
adly_wdata11 WDATA11_C WDATA11_Q dly_wdata
adly_wdata10 WDATA10_C WDATA10_Q dly_wdata
adly_wdata9 WDATA9_C WDATA9_Q dly_wdata
adly_wdata8 WDATA8_C WDATA8_Q dly_wdata
adly_wdata7 WDATA7_C WDATA7_Q dly_wdata
adly_wdata6 WDATA6_C WDATA6_Q dly_wdata
adly_wdata5 WDATA5_C WDATA5_Q dly_wdata
adly_wdata4 WDATA4_C WDATA4_Q dly_wdata
adly_wdata3 WDATA3_C WDATA3_Q dly_wdata
adly_wdata2 WDATA2_C WDATA2_Q dly_wdata
adly_wdata1 WDATA1_C WDATA1_Q dly_wdata
adly_wdata0 WDATA0_C WDATA0_Q dly_wdata
adly_wph WPH_C WPH_Q dly_wph
adly_rrow3 RROW3_C RROW3_Q dly_rrow
adly_rrow2 RROW2_C RROW2_Q dly_rrow
adly_rrow1 RROW1_C RROW1_Q dly_rrow
adly_rrow0 RROW0_C RROW0_Q dly_rrow
adly_rph RPH_C RPH_Q dly_rph
adly_pre_b PRE_B_C PRE_B_Q dly_pre_b
adly_sby SBY_C SBY_Q dly_sby

* logic levels and buffers on VDDL
adrive [ WROW3_Q WROW2_Q WROW1_Q WROW0_Q WDATA15_Q WDATA14_Q WDATA13_Q WDATA12_Q WDATA11_Q WDATA10_Q
+ WDATA9_Q WDATA8_Q WDATA7_Q WDATA6_Q WDATA5_Q WDATA4_Q WDATA3_Q WDATA2_Q WDATA1_Q WDATA0_Q WPH_Q
+ RROW3_Q RROW2_Q RROW1_Q RROW0_Q RPH_Q PRE_B_Q SBY_Q ]
+ [ WROW3_L WROW2_L WROW1_L WROW0_L WDATA15_L WDATA14_L WDATA13_L WDATA12_L WDATA11_L WDATA10_L
+ WDATA9_L WDATA8_L WDATA7_L WDATA6_L WDATA5_L WDATA4_L WDATA3_L WDATA2_L WDATA1_L WDATA0_L WPH_L
+ RROW3_L RROW2_L RROW1_L RROW0_L RPH_L PRE_B_L SBY_L ] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)
xbuf_wrow3 WROW3_L 0 0 VDDL VDDL WROW3 sky130_fd_sc_hd__buf_2
xbuf_wrow2 WROW2_L 0 0 VDDL VDDL WROW2 sky130_fd_sc_hd__buf_2
xbuf_wrow1 WROW1_L 0 0 VDDL VDDL WROW1 sky130_fd_sc_hd__buf_2
xbuf_wrow0 WROW0_L 0 0 VDDL VDDL WROW0 sky130_fd_sc_hd__buf_2
xbuf_wdata15 WDATA15_L 0 0 VDDL VDDL WDATA15 sky130_fd_sc_hd__buf_2
xbuf_wdata14 WDATA14_L 0 0 VDDL VDDL WDATA14 sky130_fd_sc_hd__buf_2
xbuf_wdata13 WDATA13_L 0 0 VDDL VDDL WDATA13 sky130_fd_sc_hd__buf_2
xbuf_wdata12 WDATA12_L 0 0 VDDL VDDL WDATA12 sky130_fd_sc_hd__buf_2
xbuf_wdata11 WDATA11_L 0 0 VDDL VDDL WDATA11 sky130_fd_sc_hd__buf_2
xbuf_wdata10 WDATA10_L 0 0 VDDL VDDL WDATA10 sky130_fd_sc_hd__buf_2
xbuf_wdata9 WDATA9_L 0 0 VDDL VDDL WDATA9 sky130_fd_sc_hd__buf_2
xbuf_wdata8 WDATA8_L 0 0 VDDL VDDL WDATA8 sky130_fd_sc_hd__buf_2
xbuf_wdata7 WDATA7_L 0 0 VDDL VDDL WDATA7 sky130_fd_sc_hd__buf_2
xbuf_wdata6 WDATA6_L 0 0 VDDL VDDL WDATA6 sky130_fd_sc_hd__buf_2
xbuf_wdata5 WDATA5_L 0 0 VDDL VDDL WDATA5 sky130_fd_sc_hd__buf_2
xbuf_wdata4 WDATA4_L 0 0 VDDL VDDL WDATA4 sky130_fd_sc_hd__buf_2
xbuf_wdata3 WDATA3_L 0 0 VDDL VDDL WDATA3 sky130_fd_sc_hd__buf_2
xbuf_wdata2 WDATA2_L 0 0 VDDL VDDL WDATA2 sky130_fd_sc_hd__buf_2
xbuf_wdata1 WDATA1_L 0 0 VDDL VDDL WDATA1 sky130_fd_sc_hd__buf_2
xbuf_wdata0 WDATA0_L 0 0 VDDL VDDL WDATA0 sky130_fd_sc_hd__buf_2
xbuf_wph WPH_L 0 0 VDDL VDDL WPH sky130_fd_sc_hd__buf_2
xbuf_rrow3 RROW3_L 0 0 VDDL VDDL RROW3 sky130_fd_sc_hd__buf_2
xbuf_rrow2 RROW2_L 0 0 VDDL VDDL RROW2 sky130_fd_sc_hd__buf_2
xbuf_rrow1 RROW1_L 0 0 VDDL VDDL RROW1 sky130_fd_sc_hd__buf_2
xbuf_rrow0 RROW0_L 0 0 VDDL VDDL RROW0 sky130_fd_sc_hd__buf_2
xbuf_rph RPH_L 0 0 VDDL VDDL RPH sky130_fd_sc_hd__buf_2

* macro
xmacro WROW3 WROW2 WROW1 WROW0 WDATA15 WDATA14 WDATA13 WDATA12 WDATA11 WDATA10 WDATA9 WDATA8 WDATA7
+ WDATA6 WDATA5 WDATA4 WDATA3 WDATA2 WDATA1 WDATA0 WPH RROW3 RROW2 RROW1 RROW0 RPH PRE_B SBY SO15
+ SO14 SO13 SO12 SO11 SO10 SO9 SO8 SO7 SO6 SO5 SO4 SO3 SO2 SO1 SO0 VDD 0 tolrow_macro

* sense outputs back to the sequencer
xbuf_so15 SO15 0 0 VDDL VDDL SO15_L sky130_fd_sc_hd__buf_2
xbuf_so14 SO14 0 0 VDDL VDDL SO14_L sky130_fd_sc_hd__buf_2
xbuf_so13 SO13 0 0 VDDL VDDL SO13_L sky130_fd_sc_hd__buf_2
xbuf_so12 SO12 0 0 VDDL VDDL SO12_L sky130_fd_sc_hd__buf_2
xbuf_so11 SO11 0 0 VDDL VDDL SO11_L sky130_fd_sc_hd__buf_2
xbuf_so10 SO10 0 0 VDDL VDDL SO10_L sky130_fd_sc_hd__buf_2
xbuf_so9 SO9 0 0 VDDL VDDL SO9_L sky130_fd_sc_hd__buf_2
xbuf_so8 SO8 0 0 VDDL VDDL SO8_L sky130_fd_sc_hd__buf_2
xbuf_so7 SO7 0 0 VDDL VDDL SO7_L sky130_fd_sc_hd__buf_2
xbuf_so6 SO6 0 0 VDDL VDDL SO6_L sky130_fd_sc_hd__buf_2
xbuf_so5 SO5 0 0 VDDL VDDL SO5_L sky130_fd_sc_hd__buf_2
xbuf_so4 SO4 0 0 VDDL VDDL SO4_L sky130_fd_sc_hd__buf_2
xbuf_so3 SO3 0 0 VDDL VDDL SO3_L sky130_fd_sc_hd__buf_2
xbuf_so2 SO2 0 0 VDDL VDDL SO2_L sky130_fd_sc_hd__buf_2
xbuf_so1 SO1 0 0 VDDL VDDL SO1_L sky130_fd_sc_hd__buf_2
xbuf_so0 SO0 0 0 VDDL VDDL SO0_L sky130_fd_sc_hd__buf_2
asense [ SO15_L SO14_L SO13_L SO12_L SO11_L SO10_L SO9_L SO8_L SO7_L SO6_L SO5_L SO4_L SO3_L SO2_L
+ SO1_L SO0_L ]
+ [ SO15_D SO14_D SO13_D SO12_D SO11_D SO10_D SO9_D SO8_D SO7_D SO6_D SO5_D SO4_D SO3_D SO2_D SO1_D
+ SO0_D ] logic_in
.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
