current_design tolrow_seq

# the macro's measured delays (macro_*_max at ss_cold, macro_*_min at ff_cold), generated from the macro bench
source $::env(LOOP_DELAYS)

set period 10.0
# the write wordline must be low this long before the next rising edge
set wwl_gap 1.0

create_clock -name CLK -period $period [get_ports CLK]

# derate on cells and nets
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# commands in, results out
set commands [get_ports {RST_N STBY WE WA[*] WD[*] RE RA[*]}]
set results [get_ports {RD[*] COLL READY}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 $commands
set_input_delay -clock CLK -max 2.0 $commands
set_input_delay -clock CLK -min 1.0 $commands
set_load 0.01 $results
set_output_delay -clock CLK -max 2.0 $results
set_output_delay -clock CLK -min 0.0 $results

# The gating latch is open while CLK is low or RST_N is low, through one NAND gate. RST_N is asynchronous and
# holds the latch open on a 0, so the gate's inferred clock gating check on it is dropped.
foreach enable [all_registers -level_sensitive -clock_pins] {
  foreach driver [get_pins -quiet -of_objects [get_nets -of_objects $enable] -filter "direction == output"] {
    set_disable_inferred_clock_gating [get_cells -of_objects $driver]
  }
}

# macro pins: one input buffer each
set to_macro [get_ports {WROW[*] WDATA[*] WPH RROW[*] RPH PRE_B SBY}]
set_load 0.005 $to_macro
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports {SO[*]}]

# The loop paths are referred to the clock's arrival at the macro pin that uses them (-reference_pin), so that
# the delay of WPH, RPH and PRE_B themselves is part of each check. With a reference pin, -clock_fall names the
# falling transition at that pin: RPH rises at the falling edge of CLK and PRE_B falls at the rising edge.

# write row and data
# Both must settle in the decoder and on the bitlines before the self-timed pulse starts, which the macro times
# from WPH. They must not change there before the last write wordline of the cycle has fallen.
foreach {pins settle_max settle_min} [list {WROW[*]} $macro_wdec_max $macro_wdec_min \
                                           {WDATA[*]} $macro_wdata_max $macro_wdata_min] {
  set_output_delay -clock CLK -reference_pin [get_ports WPH] -max \
    [expr {$period - ($macro_wen_max - $settle_max)}] [get_ports $pins]
  set_output_delay -clock CLK -reference_pin [get_ports WPH] -min \
    [expr {$period - $macro_wwl_off_max + $settle_min}] [get_ports $pins]
}

# write phase
# Only its rise starts the pulse. The gating latch opens at the falling edge, while the AND gate behind it holds
# WPH low, so its transparent path to WPH is false; the gate's own clock gating check times it instead.
set_output_delay -clock CLK -max -rise [expr {$macro_wwl_off_max + $wwl_gap}] [get_ports WPH]
set_output_delay -clock CLK -min 0.0 [get_ports WPH]
set_false_path -from [all_registers -level_sensitive] -to [get_ports WPH]

# read row, decoded before RPH rises at the falling edge, held until the read wordline is off after RPH falls
set_output_delay -clock CLK -reference_pin [get_ports RPH] -max $macro_rdec_max [get_ports {RROW[*]}]
set_output_delay -clock CLK -clock_fall -reference_pin [get_ports RPH] -min [expr {$macro_rdec_min - $macro_rwl_off_max}] \
  [get_ports {RROW[*]}] -add_delay

# sense outputs, valid after RPH rises and captured into RD at the rising edge, where PRE_B starts the precharge
set_input_delay -clock CLK -reference_pin [get_ports RPH] -max $macro_rph_so_max [get_ports {SO[*]}]
set_input_delay -clock CLK -clock_fall -reference_pin [get_ports PRE_B] -min $macro_pre_so_min [get_ports {SO[*]}] -add_delay

# precharge, complete by the falling edge, where RPH rises again
set_output_delay -clock CLK -clock_fall -max -fall $macro_pre_so_max [get_ports PRE_B]
set_output_delay -clock CLK -min 0.0 [get_ports PRE_B] -add_delay

# read phase
set_output_delay -clock CLK -min 0.0 [get_ports RPH]

# standby, through the macro's input buffer before the next edge, and after the last read wordline is off
set_output_delay -clock CLK -max $macro_sby_max [get_ports SBY]
set_output_delay -clock CLK -clock_fall -reference_pin [get_ports RPH] -min [expr {$macro_sby_min - $macro_rwl_off_max}] \
  [get_ports SBY] -add_delay
