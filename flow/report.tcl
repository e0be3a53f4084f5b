read_liberty $::env(CAL_LIB)
read_verilog $::env(CAL_RESULTS)/6_final.v
link_design cal
read_sdc $::env(CAL_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(CAL_RESULTS)/6_final.spef

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ANNOTATION
# Dangling outputs (tree dummy loads, an unused adder sum) carry no parasitics and are
# harmless. Every driver with a load must be annotated.
with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
puts $annotation
set unannotated 0
foreach line [split $annotation "\n"] {
  set name [string trim $line]
  if { $name eq "" || [string match "Found *" $name] } { continue }
  set pin [get_pins -quiet $name]
  if { $pin eq "" } { incr unannotated; continue }
  set net [$pin net]
  if { $net ne "NULL" && [llength [get_pins -quiet -of_objects $net -filter "direction == input"]] > 0 } {
    incr unannotated
  }
}

# PATHS
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "unannotated = $unannotated"
puts "setup_ns = [format %.3f [worst_slack -max]]"
puts "hold_ns = [format %.3f [worst_slack -min]]"
