# Frequency-noise estimate at 100 kHz from noise_carrier.txt and tail_noise.txt,
# named on the command line or found in SIGNOFF_DIR. The tank's share comes from
# the deck; the bias chain's is the tail's noise current times df/dI.
if {[llength $argv] == 2} {
    lassign $argv carrier_file tail_file
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set carrier_file [file join $env(SIGNOFF_DIR) noise_carrier.txt]
    set tail_file [file join $env(SIGNOFF_DIR) tail_noise.txt]
} else {
    error "post_noise: give the two records or set SIGNOFF_DIR"
}

# Lines of "name = value", as ngspice prints and echoes them.
proc read_values {file} {
    if {![file exists $file]} {
        error "post_noise: no file $file"
    }
    set channel [open $file r]
    set lines [split [read $channel] \n]
    close $channel
    set values [dict create]
    set number 0
    foreach line $lines {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name value] || ![string is double -strict $value]} {
            error "post_noise: line $number of $file is not a name and a number: $line"
        }
        dict set values $name $value
    }
    return $values
}

proc value {values name file} {
    if {![dict exists $values $name]} {
        error "post_noise: no $name in $file"
    }
    return [dict get $values $name]
}

# CARRIER
set carrier [read_values $carrier_file]
set fn_tank [value $carrier fn_tank_hz $carrier_file]
set dfdi [value $carrier dfdi_hz_per_a $carrier_file]
if {!($fn_tank > 0) || !($dfdi > 0)} {
    error "post_noise: fn_tank_hz and dfdi_hz_per_a must be positive in $carrier_file"
}

# TAIL
# Output powers in A^2/Hz. Flicker is every source named 1overf; the rest is thermal.
set tail [read_values $tail_file]
set total [value $tail onoise_spectrum $tail_file]
set flicker 0.0
set sources 0
dict for {name power} $tail {
    if {[string match onoise* $name] && [string match *1overf $name]} {
        set flicker [expr {$flicker + $power}]
        incr sources
    }
}
if {!$sources} {
    error "post_noise: no flicker source in $tail_file"
}
set thermal [expr {$total - $flicker}]
if {$thermal < -1e-9 * $total || $flicker < 0} {
    error "post_noise: flicker [format %.4g $flicker] exceeds the total [format %.4g $total] in $tail_file"
}
set thermal [expr {max($thermal, 0.0)}]

# FIGURES
# Uncorrelated sources, so their powers add.
set fn_bias [expr {$dfdi * sqrt($thermal)}]
puts [format "fn_hz = %.5g" [expr {hypot($fn_tank, $fn_bias)}]]
puts [format "fn_flicker_hz = %.5g" [expr {$dfdi * sqrt($flicker)}]]
puts [format "fn_bias_hz = %.5g" $fn_bias]
puts [format "tail_thermal_na = %.5g" [expr {1e9 * sqrt($thermal)}]]
puts [format "tail_flicker_na = %.5g" [expr {1e9 * sqrt($flicker)}]]
