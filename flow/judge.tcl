# one Liberty corner on the routed design, with the project's own SDC and its derate
read_liberty $::env(JUDGE_LIB)
read_db $::env(RESULTS_DIR)/6_final.odb
read_spef $::env(RESULTS_DIR)/6_final.spef
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]

set report $::env(JUDGE_REPORT)
set period [get_property [get_clocks CLK] period]
set half [expr {$period / 2.0}]

report_checks -path_delay max -group_path_count 10 -digits 3 > $report.paths
report_checks -path_delay min -group_path_count 10 -digits 3 >> $report.paths
report_check_types -max_slew -max_capacitance -violators >> $report.paths

set out [open $report w]
puts $out "corner $::env(JUDGE_CORNER)"
puts $out "liberty [file tail $::env(JUDGE_LIB)]"
puts $out [format "setup_slack_ns %.4f" [sta::worst_slack -max]]
puts $out [format "hold_slack_ns %.4f" [sta::worst_slack -min]]

# clock to output at each macro pin
# Every one starts at an edge of CLK, which the path's tag names (CLK ^ or CLK v); the edge's time, 0 or half a
# period (the clock's period is in ns, arrivals in seconds), is taken off the arrival. WPH, RPH and PRE_B are
# timed from CLK itself, not through the registers that gate it. A path with no launching edge of CLK in its tag,
# or a delay outside one period, stops the judge.
foreach port {WROW[*] WDATA[*] WPH RROW[*] RPH PRE_B SBY} {
  foreach pin [get_ports $port] {
    set from {}
    if {[get_full_name $pin] in {WPH RPH PRE_B}} {
      set from [list -from [get_ports CLK]]
    }
    foreach rf {rise fall} {
      set delays {}
      foreach mm {max min} {
        set path [lindex [find_timing_paths {*}$from -${rf}_to $pin -path_delay $mm -unconstrained] 0]
        if {$path eq "" || ![regexp {\mCLK ([\^v]) } [[$path path] tag] -> launch]} {
          error "no launching edge of CLK found for the $mm $rf path to [get_full_name $pin]"
        }
        set edge [expr {$launch eq "^" ? 0.0 : $half}]
        set delay [expr {[$path data_arrival_time] * 1e9 - $edge}]
        if {$delay < 0.0 || $delay >= $period} {
          error [format "the %s %s delay to %s is %.3f ns from its edge, outside one period" \
                   $mm $rf [get_full_name $pin] $delay]
        }
        lappend delays $delay
      }
      puts $out [format "delay %s %s %.4f %.4f" [get_full_name $pin] $rf {*}$delays]
    }
  }
}

# worst slack of each loop path
foreach {name through} {WROW {-to WROW[*]} WDATA {-to WDATA[*]} WPH {-to WPH} RROW {-to RROW[*]} RPH {-to RPH}
                        PRE_B {-to PRE_B} SBY {-to SBY} SO {-from SO[*]}} {
  set slacks {}
  foreach mm {max min} {
    set path [lindex [find_timing_paths [lindex $through 0] [get_ports [lindex $through 1]] -path_delay $mm] 0]
    if {$path eq ""} {
      lappend slacks none
    } else {
      lappend slacks [format %.4f [get_property $path slack]]
    }
  }
  puts $out "slack $name [join $slacks]"
}

# derate as applied: the worst register to macro path with and without it
set registers [all_registers -edge_triggered -clock_pins]
set path [lindex [find_timing_paths -from $registers -to [get_ports {WROW[*] WDATA[*] RROW[*]}] -path_delay max] 0]
set derated [$path data_arrival_time]
set endpoint [get_full_name [get_property $path endpoint]]
unset_timing_derate
set path [lindex [find_timing_paths -from $registers -to [get_ports $endpoint] -path_delay max] 0]
set plain [$path data_arrival_time]
puts $out [format "derate_pct %.3f" [expr {100.0 * ($derated / $plain - 1.0)}]]
close $out
