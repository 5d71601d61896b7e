package require tcltest
namespace import ::tcltest::*

set here   [file dirname [file normalize [info script]]]
set writer [file join [file dirname [file dirname $here]] flow ctrl_spice.tcl]
set cases  [file join [file dirname $here] cases]
set pdk    [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set cells  [file join $pdk sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]

# Runs the writer on a case and returns its exit status, its messages and
# the netlist it wrote.
proc write_spice {case {kit {}}} {
  global writer cases cells
  if {$kit eq ""} {
    set kit $cells
  }
  close [file tempfile output .spice]
  file delete $output
  set status [catch {
    exec [info nameofexecutable] $writer [file join $cases $case] $kit $output tiny CLK D RN Q 2>@1
  } message]
  set netlist ""
  if {[file exists $output]} {
    set file [open $output]
    set netlist [read $file]
    close $file
    file delete $output
  }
  return [list $status $message $netlist]
}

# KNOWN ANSWER
test spice_writer-1.1 {pins follow the kit subckt order, with supplies} -body {
  lassign [write_spice ctrl_one_flop.json] status message netlist
  regexp -line -inline {^Xflop .*$} $netlist
} -result {{Xflop CLK D RN VSS VSS VDD VDD Q sky130_fd_sc_hd__dfrtp_1}}

test spice_writer-1.2 {subckt ports in the order given, then VDD and VSS} -body {
  lassign [write_spice ctrl_one_flop.json] status message netlist
  list $status [regexp -line -inline {^\.subckt .*$} $netlist] [regexp -line -inline {^\.ends.*$} $netlist]
} -result {0 {{.subckt tiny CLK D RN Q VDD VSS}} {{.ends tiny}}}

test spice_writer-1.3 {the kit netlist is not included} -body {
  lassign [write_spice ctrl_one_flop.json] status message netlist
  regexp -nocase {\.(include|lib)\M} $netlist
} -result 0

# FAILURES
test spice_writer-2.1 {a cell missing from the kit file fails} -body {
  lassign [write_spice ctrl_missing_cell.json] status message netlist
  list $status [string match {*nokit__dfrtp_1*not in the kit file*} $message] $netlist
} -result {1 1 {}}

test spice_writer-2.2 {garbled JSON fails} -body {
  lassign [write_spice ctrl_garbled.json] status message netlist
  list $status [string match {*cannot parse*} $message] $netlist
} -result {1 1 {}}

test spice_writer-2.3 {an unconnected pin fails} -body {
  lassign [write_spice ctrl_open_pin.json] status message netlist
  list $status [string match {*pin RESET_B unconnected*} $message]
} -result {1 1}

test spice_writer-2.4 {a pin the kit subckt lacks fails} -body {
  lassign [write_spice ctrl_extra_pin.json] status message netlist
  list $status [string match {*SET_B*kit subckt lacks*} $message]
} -result {1 1}

test spice_writer-2.5 {a constant on a pin without a tie cell fails} -body {
  lassign [write_spice ctrl_constant_pin.json] status message netlist
  list $status [string match {*pin D is tied to constant*} $message]
} -result {1 1}

test spice_writer-2.6 {a kit file that cannot be read fails} -body {
  lassign [write_spice ctrl_one_flop.json [file join $cases nokit.spice]] status message netlist
  list $status [string match {*cannot read kit file*} $message]
} -result {1 1}

# Standalone runs report and set the exit status. The project runner sums
# the counts itself.
if {[file normalize $::argv0] eq [file normalize [info script]]} {
  set failed $::tcltest::numTests(Failed)
  cleanupTests
  exit [expr {$failed > 0}]
}
