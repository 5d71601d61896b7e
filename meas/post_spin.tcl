source [file join [file dirname [info script]] wave.tcl]

# (delta_f/f)/(delta_L/L) for a 1 % coil step at the lowest and highest codes,
# from spin_{low,high}_{l0,l1}.dat in SIGNOFF_DIR (or the folder given).
if {[llength $argv] == 1} {
    set folder [lindex $argv 0]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set folder $env(SIGNOFF_DIR)
} else {
    error "post_spin: give the folder or set SIGNOFF_DIR"
}
set step 0.01

proc carrier {file} {
    set data [wave::read $file]
    set time [wave::column $data time]
    set tank [wave::subtract [wave::column $data v(lg)] [wave::column $data v(lr)]]
    set stop [lindex $time end]
    wave::frequency $time $tank [expr {$stop - 200e-9}] $stop
}

set ratios {}
foreach code {low high} {
    set f0 [carrier [file join $folder spin_${code}_l0.dat]]
    set f1 [carrier [file join $folder spin_${code}_l1.dat]]
    set ratio [expr {($f1 / $f0 - 1) / $step}]
    puts [format "ratio_%s = %.5f" $code $ratio]
    lappend ratios $ratio
}
puts [format "ratio = %.5f" [wave::worst -0.5 {*}$ratios]]
