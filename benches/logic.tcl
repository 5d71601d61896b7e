namespace eval logic {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # The default of six is built with the ends of the range and the odd
    # counts, whose Johnson counters decode differently.
    variable builds {4 5 6 7 8}
    variable defines {-DFUNCTIONAL -DUNIT_DELAY=#1}

    variable patterns {
        bench {^SUMMARY cases (\d+) failures (\d+)$}
        reset {^SUMMARY checks (\d+) unknown (\d+)$}
    }
}

# RESULTS

# The one summary line of a log, as its count of failures or unknown bits.
# A log with none, with two, or with a line that starts alike but does not
# match fails, and so does a run that checked nothing.
proc logic::summary {text kind} {
    variable patterns
    if {![dict exists $patterns $kind]} {
        error "logic: no summary of kind $kind"
    }
    set lines [lsearch -all -inline -regexp [split $text \n] {^\s*SUMMARY}]
    if {[llength $lines] != 1} {
        error "logic: [llength $lines] summary lines in the $kind log, expected one"
    }
    set line [lindex $lines 0]
    if {![regexp [dict get $patterns $kind] $line -> total count]} {
        error "logic: garbled summary in the $kind log: $line"
    }
    if {$total == 0 || $count > $total} {
        error "logic: summary of $total checks and $count failures in the $kind log"
    }
    return $count
}

proc logic::worst {counts} {
    if {![llength $counts]} {
        error "logic: no counts to take the worst of"
    }
    set worst [lindex $counts 0]
    foreach count $counts {
        if {![string is integer -strict $count] || $count < 0} {
            error "logic: count $count is not a whole number"
        }
        if {$count > $worst} {
            set worst $count
        }
    }
    return $worst
}

# Each figure is the worst build's count, so it reads as the count of one build.
proc logic::figures {failures unknown} {
    return [list "failures = [worst $failures]" "reset_unknown = [worst $unknown]"]
}

# TOOLS AND FOLDER

proc logic::tool {name} {
    set path [auto_execok $name]
    if {$path eq ""} {
        error "logic: $name is not on PATH"
    }
    return [lindex $path 0]
}

proc logic::folder {} {
    global env
    variable root
    if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
        set folder $env(SIGNOFF_DIR)
    } else {
        set folder [file join $root build logic]
        file delete -force $folder
    }
    file mkdir $folder
    return $folder
}

proc logic::sources {} {
    global env
    variable root
    if {![info exists env(PDK_ROOT)]} {
        error "logic: PDK_ROOT is not set"
    }
    set kit [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
    set files [list [file join $kit primitives.v] [file join $kit sky130_fd_sc_hd.v] \
        [file join $root rtl cinola_ctrl.sv]]
    foreach file $files {
        if {![file isfile $file]} {
            error "logic: $file is missing"
        }
    }
    return $files
}

proc logic::read_log {log} {
    if {![file isfile $log]} {
        return ""
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    return $text
}

# SIMULATION

# Compiles and runs one testbench and returns its log. A compiler that stops
# or exits non-zero, or a simulator that does, fails the build.
proc logic::simulate {folder top high_samples} {
    variable root
    variable defines
    set name ${top}_$high_samples
    set image [file join $folder $name.vvp]
    set compile_log [file join $folder $name.compile.log]
    set run_log [file join $folder $name.log]
    file delete -force $image $run_log

    set bench [file join $root benches logic $top.sv]
    set command [list [tool iverilog] -g2012 {*}$defines -P $top.HIGH_SAMPLES=$high_samples \
        -s $top -o $image {*}[sources] $bench]
    if {[catch {exec {*}$command > $compile_log 2>@1} message] || ![file isfile $image]} {
        error "logic: $name did not compile: [string trim [read_log $compile_log]] $message"
    }

    if {[catch {exec [tool vvp] -n $image > $run_log 2>@1} message]} {
        error "logic: $name stopped: $message; see $run_log"
    }
    return [read_log $run_log]
}

proc logic::main {} {
    variable builds
    set folder [folder]
    set failures {}
    set unknown {}
    foreach high_samples $builds {
        set text [simulate $folder cinola_ctrl_tb $high_samples]
        if {[catch {summary $text bench} count]} {
            error "$count (HIGH_SAMPLES $high_samples)"
        }
        lappend failures $count

        set text [simulate $folder cinola_ctrl_reset_tb $high_samples]
        if {[catch {summary $text reset} count]} {
            error "$count (HIGH_SAMPLES $high_samples)"
        }
        lappend unknown $count
    }
    puts [join [figures $failures $unknown] \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch logic::main message]} {
        puts stderr $message
        exit 1
    }
}
