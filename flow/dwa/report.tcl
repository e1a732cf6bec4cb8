# ONE CORNER WITH 5 % DERATE
read_liberty $::env(DWA_LIB)
read_db $::env(DWA_ODB)
read_sdc $::env(DWA_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(DWA_SPEF)
set_timing_derate -early 0.95
set_timing_derate -late 1.05

proc figure {name value} {
  puts [format "dwa_figure %s %.4f" $name $value]
}

# PARASITICS
# Unused adder outputs and the clock tree's dummy load carry no parasitics, so a wholly
# unannotated driver counts only if its net has a load. A partly annotated one always counts.
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
puts $annotation
set unannotated 0
set section ""
foreach line [split $annotation "\n"] {
  if {[regexp {^Found (\d+) (partially )?unannotated drivers} $line -> count partly]} {
    set section [expr {$partly eq "" ? "whole" : "partial"}]
    if {$section eq "partial"} {
      incr unannotated $count
    }
    continue
  }
  if {$section ne "whole" || ![regexp {^ (\S+)$} $line -> name]} {
    continue
  }
  set driver [get_pins -quiet $name]
  if {$driver eq "" || [llength [get_pins -quiet -of_objects [get_nets -of_objects $driver]]] > 1} {
    puts "unannotated driver with loads: $name"
    incr unannotated
  }
}
figure unannotated_drivers $unannotated

# SLACK
figure setup_slack [worst_slack -max]
figure hold_slack [worst_slack -min]

# OUTPUT PATHS
proc arrivals {delay from} {
  set found {}
  foreach path [find_timing_paths -path_delay $delay -from $from -to [all_outputs] \
                  -group_path_count 100 -endpoint_path_count 1] {
    lappend found [get_property [lindex [get_property $path points] end] arrival]
  }
  if {[llength $found] != [llength [all_outputs]]} {
    error "[llength $found] of [llength [all_outputs]] outputs have a $delay path"
  }
  return $found
}

# Pointer paths start at the falling edge, half a period into the default waveform.
set fall [expr {[get_property [get_clocks clk] period] / 2.0}]
set registers [all_registers -clock_pins]
figure input_to_output_latest [tcl::mathfunc::max {*}[arrivals max [all_inputs -no_clocks]]]
figure clock_to_output_latest [expr {[tcl::mathfunc::max {*}[arrivals max $registers]] - $fall}]
figure clock_to_output_earliest [expr {[tcl::mathfunc::min {*}[arrivals min $registers]] - $fall}]

# PATHS FOR THE LOG
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_checks -path_delay min -to [all_outputs] -format full_clock_expanded -digits 3
report_check_types -violators
