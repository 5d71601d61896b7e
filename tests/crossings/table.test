package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
set cases [file join $root tests cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] crossings-tests-[pid]]

# RUNS

proc read_file {file} {
    set channel [open $file r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {file text {ends lf}} {
    set channel [open $file w]
    fconfigure $channel -translation $ends
    puts -nonewline $channel $text
    close $channel
}

# A run folder under the scratch folder with spec/values.csv and spec/table.md
# as given; an empty text leaves that file out. values.csv gets CRLF line ends,
# as Python's csv module writes them for signoff.
proc run_folder {values table} {
    file delete -force $::scratch
    file mkdir [file join $::scratch run spec]
    foreach {name text ends} [list values.csv $values crlf table.md $table lf] {
        if {$text ne ""} {
            write_file [file join $::scratch run spec $name] $text $ends
        }
    }
}

# Runs table.tcl from the scratch folder on run/, so the document names the
# folder the same way every time, and returns what it wrote. A non-zero exit
# raises its standard error.
proc table {args} {
    set here [pwd]
    cd $::scratch
    set code [catch {exec [info nameofexecutable] [file join $::root crossings table.tcl] run crossings.rst {*}$args} message]
    cd $here
    if {$code} {
        error $message
    }
    read_file [file join $::scratch crossings.rst]
}

set values [read_file [file join $cases crossings_values.csv]]
set status [read_file [file join $cases crossings_table.md]]

# TABLE

test table-known {the cases give the known document} -body {
    run_folder $values $status
    table
} -result [read_file [file join $cases crossings_table.rst]]

test table-commit {the commit goes into the sentence that names the run} -body {
    run_folder $values $status
    string match {*output in run, on a working tree based on commit 1618342.*} [table 1618342]
} -result 1

# FAULTS

test table-no-values {a missing values.csv exits non-zero} -body {
    run_folder "" $status
    table
} -returnCodes error -match glob -result {*cannot read run/spec/values.csv*}

test table-no-status {a missing table.md exits non-zero and writes nothing} -body {
    run_folder $values ""
    list [catch table message] $message [file exists [file join $scratch crossings.rst]]
} -match glob -result {1 {*cannot read run/spec/table.md*} 0}

test table-garbled-values {a values.csv line that is not five fields exits non-zero} -body {
    run_folder [string map {ss_hot,412.5,ns ss_hot;412.5;ns} $values] $status
    table
} -returnCodes error -match glob -result {*values.csv line 6 is not row,where,value,unit,netlist*}

test table-garbled-status {a table.md line that is not a row exits non-zero} -body {
    run_folder $values [string map {"| wake_time |" "wake_time |"} $status]
    table
} -returnCodes error -match glob -result {*table.md line 5 is not a row of eight columns*}

test table-missing-value {a row with no value at one crossing exits non-zero} -body {
    run_folder [string map {"wake_time,ff_cold,233.1875,ns,configured\n" ""} $values] $status
    table
} -returnCodes error -match glob -result {*wake_time has no value at ff_cold*}

# signoff writes a row that it could not measure into table.md alone.
test table-not-measured {a row that signoff did not measure exits non-zero} -body {
    run_folder $values "$status| lr_recovery | at most 10 |  | mV |  |  |  | not measured |\n"
    table
} -returnCodes error -match glob -result {*lr_recovery (not measured), which has no value*}

file delete -force $scratch
cleanupTests
