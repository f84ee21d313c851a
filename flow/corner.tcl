# One timing corner of the routed readout, in a session of its own. The parasitics are extracted
# here with the corner's own rules, and the derates come with the SDC.

read_liberty $::env(CORNER_LIB)
read_db $::env(ROUTED_ODB)
read_sdc $::env(CORNER_SDC)

# PARASITICS
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(CORNER_RULES)
write_spef $::env(CORNER_SPEF)
read_spef $::env(CORNER_SPEF)
set_propagated_clock [all_clocks]

# CHECKS
# check_setup returns 0 when a port, register or clock is left unconstrained.
if { ![check_setup -verbose] } {
  error "the constraints leave paths unchecked"
}
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3

# UNROUTED NETS
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if { [$net isSpecial] || [$net getSigType] in {POWER GROUND} } {
    continue
  }
  set pins [expr { [llength [$net getITerms]] + [llength [$net getBTerms]] }]
  if { $pins > 1 && [$net getWire] == "NULL" } {
    incr unrouted
  }
}

# FIGURES
set block [ord::get_db_block]
set units [[$block getDb] getDbuPerMicron]
set die [$block getDieArea]
set die_um2 [expr { double([$die dx]) * [$die dy] / $units / $units }]

puts "corner setup [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "corner hold [sta::format_time [sta::worst_slack_cmd min] 4]"
puts "corner unrouted $unrouted"
puts "corner die_um2 [format %.1f $die_um2]"
