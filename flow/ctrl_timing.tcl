set results $::env(CTRL_RESULTS)

# LOAD
read_liberty $::env(CTRL_LIB)
read_db [file join $results 6_final.odb]
read_sdc $::env(CTRL_SDC)
set_propagated_clock [all_clocks]
read_spef [file join $results 6_final.spef]

# CLOCK GATES
foreach {name master} {clock_stop sky130_fd_sc_hd__and2b_1 clock_gate sky130_fd_sc_hd__dlclkp_1} {
  set instance [[ord::get_db_block] findInst $name]
  if {$instance eq "NULL" || [[$instance getMaster] getName] ne $master} {
    error "$name is no longer a $master"
  }
}

# TIMING
check_setup -verbose
report_checks -path_delay max -group_path_count 3 -format end
report_checks -path_delay min -group_path_count 3 -format end
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3

# ROUTING
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] in {POWER GROUND}} continue
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
  if {[$net getWire] eq "NULL"} { incr unrouted }
}
puts "antenna nets [check_antennas]"
puts "unrouted nets $unrouted"
