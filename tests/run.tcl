package require tcltest

set tests [file dirname [file normalize [info script]]]

# An option and its value go to tcltest (-match NAME, -verbose pass), other
# words name folders under tests/.
set options {}
set folders {}
for {set index 0} {$index < [llength $argv]} {incr index} {
    set word [lindex $argv $index]
    if {[string match -* $word]} {
        if {$index + 1 >= [llength $argv]} {
            puts stderr "run.tcl: option $word has no value"
            exit 2
        }
        lappend options $word [lindex $argv [incr index]]
    } else {
        lappend folders $word
    }
}
set argv {}
tcltest::configure -singleproc true -testdir $tests {*}$options

if {[llength $folders]} {
    set files {}
    foreach folder $folders {
        set found [lsort [glob -nocomplain -directory [file join $tests $folder] *.test]]
        if {![llength $found]} {
            puts stderr "run.tcl: no tests in $folder"
            exit 2
        }
        lappend files {*}$found
    }
} else {
    set files [lsort [glob -nocomplain -directory $tests */*.test]]
}

# Counts are kept across files only while tcltest believes it is run from an
# all-file, so each file's cleanupTests leaves them alone.
set tcltest::testSingleFile false
set broken 0
foreach file $files {
    puts "[file tail [file dirname $file]]/[file tail $file]"
    if {[catch {uplevel #0 [list source $file]} message]} {
        puts "$file stopped: $message"
        incr broken
    }
}

set passed $tcltest::numTests(Passed)
set skipped $tcltest::numTests(Skipped)
set failed [expr {$tcltest::numTests(Failed) + $broken}]

set summary "$passed passed, $failed failed"
if {$skipped} {
    append summary ", $skipped skipped"
}
puts $summary
exit [expr {$failed || $passed == 0 ? 1 : 0}]
