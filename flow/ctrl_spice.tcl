#!/usr/bin/env tclsh
package require json

proc fail {message} {
  puts stderr "ctrl_spice: $message"
  exit 1
}

if {[llength $argv] < 5} {
  fail "usage: ctrl_spice.tcl NETLIST.json CELLS.spice OUT.spice TOP PORT..."
}
lassign $argv netlist_path kit_path out_path top
set port_order [lrange $argv 4 end]

set supply {VPWR VDD VPB VDD VGND VSS VNB VSS}

proc read_text {path what} {
  if {[catch {open $path} file]} {
    fail "cannot read $what $path"
  }
  set text [read $file]
  close $file
  return $text
}

# KIT SUBCIRCUITS
# Continuation lines are joined first, and pins end at the first parameter.
proc read_kit {path} {
  set text [string map {\r {}} [read_text $path "kit file"]]
  regsub -all {\n[ \t]*\+} $text { } text
  set subckts [dict create]
  foreach line [split $text \n] {
    if {![regexp -nocase {^[ \t]*\.subckt[ \t]+(\S+)(.*)$} $line -> name rest]} {
      continue
    }
    set pins {}
    foreach token [regexp -all -inline {\S+} $rest] {
      if {[string first = $token] >= 0 || [string equal -nocase $token params:]} {
        break
      }
      lappend pins $token
    }
    dict set subckts $name $pins
  }
  if {[dict size $subckts] == 0} {
    fail "no .subckt found in kit file $path"
  }
  return $subckts
}

# NETLIST
proc read_netlist {path top} {
  set text [read_text $path netlist]
  if {![json::validate $text] || [catch {json::json2dict $text} design]
      || [catch {dict size $design}]} {
    fail "cannot parse $path as JSON"
  }
  if {![dict exists $design modules $top]} {
    fail "module $top not found in $path"
  }
  set module [dict get $design modules $top]
  foreach key {ports cells} {
    if {![dict exists $module $key]} {
      fail "module $top in $path has no $key"
    }
  }
  return $module
}

proc constant_bit {bit} {
  return [expr {$bit in {0 1 x z}}]
}

proc spice_name {name} {
  regsub -all {[^A-Za-z0-9_]} $name _ name
  regsub -all {_+} $name _ name
  return [string trim $name _]
}

set kit [read_kit $kit_path]
set module [read_netlist $netlist_path $top]
set ports [dict get $module ports]
set cells [dict get $module cells]

# PORTS
if {[lsort [dict keys $ports]] ne [lsort $port_order]} {
  fail "ports given ([join $port_order]) differ from module $top ([join [dict keys $ports]])"
}

# SPICE folds case, and 0 and gnd are ground.
set net_name [dict create]
set taken [dict create vdd 1 vss 1 0 1 gnd 1]
set driven [dict create]
set subckt_pins {}

foreach port $port_order {
  if {![dict exists $ports $port bits] || ![dict exists $ports $port direction]} {
    fail "port $port has no bits or no direction"
  }
  set bits [dict get $ports $port bits]
  set direction [dict get $ports $port direction]
  set width [llength $bits]
  for {set index 0} {$index < $width} {incr index} {
    set bit [lindex $bits $index]
    set name [expr {$width == 1 ? $port : "${port}_$index"}]
    if {[constant_bit $bit]} {
      fail "port $name is tied to constant $bit"
    }
    if {[dict exists $net_name $bit]} {
      fail "ports [dict get $net_name $bit] and $name share one net"
    }
    if {[dict exists $taken [string tolower $name]]} {
      fail "port name $name clashes with a supply or another port"
    }
    dict set net_name $bit $name
    dict set taken [string tolower $name] 1
    if {$direction eq "input"} {
      dict set driven $bit "port $name"
    }
    lappend subckt_pins $name
  }
}

# NET NAMES
# Visible Yosys names are kept, and hidden ones become n<bit>.
set netnames [dict create]
if {[dict exists $module netnames]} {
  set netnames [dict get $module netnames]
}
dict for {name info} $netnames {
  if {[dict exists $info hide_name] && [dict get $info hide_name]} {
    continue
  }
  set bits [dict get $info bits]
  set width [llength $bits]
  for {set index 0} {$index < $width} {incr index} {
    set bit [lindex $bits $index]
    if {[constant_bit $bit] || [dict exists $net_name $bit]} {
      continue
    }
    set base [spice_name $name]
    set candidate [expr {$width == 1 ? $base : "${base}_$index"}]
    if {$candidate eq "" || [dict exists $taken [string tolower $candidate]]} {
      continue
    }
    dict set net_name $bit $candidate
    dict set taken [string tolower $candidate] 1
  }
}

proc net {bit} {
  global net_name taken
  if {![dict exists $net_name $bit]} {
    set candidate n$bit
    while {[dict exists $taken [string tolower $candidate]]} {
      append candidate _
    }
    dict set net_name $bit $candidate
    dict set taken [string tolower $candidate] 1
  }
  return [dict get $net_name $bit]
}

# CELLS
set lines {}
set loads [dict create]
set instance_names [dict create]
set serial 0

dict for {cell info} $cells {
  if {![dict exists $info type]} {
    fail "cell $cell has no type"
  }
  set type [dict get $info type]
  if {![dict exists $kit $type]} {
    fail "cell $cell has type $type, which is not in the kit file"
  }
  set connections [dict create]
  if {[dict exists $info connections]} {
    set connections [dict get $info connections]
  }
  set directions [dict create]
  if {[dict exists $info port_directions]} {
    set directions [dict get $info port_directions]
  }
  set pins [dict get $kit $type]

  foreach pin [dict keys $connections] {
    if {$pin ni $pins} {
      fail "cell $cell ($type) connects pin $pin, which its kit subckt lacks"
    }
    if {[dict exists $supply $pin]} {
      fail "cell $cell ($type) connects supply pin $pin in the netlist"
    }
  }

  set instance_name [spice_name $cell]
  if {([dict exists $info hide_name] && [dict get $info hide_name]) || $instance_name eq ""
      || [dict exists $instance_names [string tolower $instance_name]]} {
    set instance_name c[incr serial]
    while {[dict exists $instance_names $instance_name]} {
      set instance_name c[incr serial]
    }
  }
  dict set instance_names [string tolower $instance_name] 1

  set nodes {}
  foreach pin $pins {
    if {[dict exists $supply $pin]} {
      lappend nodes [dict get $supply $pin]
      continue
    }
    if {![dict exists $connections $pin]} {
      fail "cell $cell ($type) leaves pin $pin unconnected"
    }
    set bits [dict get $connections $pin]
    if {[llength $bits] != 1} {
      fail "cell $cell ($type) pin $pin has [llength $bits] bits"
    }
    set bit [lindex $bits 0]
    if {[constant_bit $bit]} {
      fail "cell $cell ($type) pin $pin is tied to constant $bit without a tie cell"
    }
    set direction input
    if {[dict exists $directions $pin]} {
      set direction [dict get $directions $pin]
    }
    if {$direction eq "output"} {
      if {[dict exists $driven $bit]} {
        fail "net [net $bit] is driven by [dict get $driven $bit] and by cell $cell pin $pin"
      }
      dict set driven $bit "cell $cell pin $pin"
    } else {
      dict lappend loads $bit "cell $cell pin $pin"
    }
    lappend nodes [net $bit]
  }
  lappend lines "X$instance_name [join $nodes] $type"
}

# DRIVERS
dict for {bit users} $loads {
  if {![dict exists $driven $bit]} {
    fail "net [net $bit] has no driver (used by [lindex $users 0])"
  }
}
foreach port $port_order {
  if {[dict get $ports $port direction] ne "input"} {
    foreach bit [dict get $ports $port bits] {
      if {![dict exists $driven $bit]} {
        fail "output port [net $bit] has no driver"
      }
    }
  }
}

# WRITE
set count [llength $lines]
set text "* $top in sky130_fd_sc_hd cells\n"
append text ".subckt $top [join $subckt_pins] VDD VSS\n"
append text [join $lines \n] \n
append text ".ends $top\n"

set partial $out_path.partial
if {[catch {
  set file [open $partial w]
  puts -nonewline $file $text
  close $file
  file rename -force $partial $out_path
} message]} {
  file delete $partial
  fail "cannot write $out_path: $message"
}
puts "$top: $count [expr {$count == 1 ? "cell" : "cells"}] written to $out_path"
