namespace eval netlist {
    namespace export number

    # metal4 over metal3 in sky130A.tech, F per um2 of plate (MIM sizes are in um)
    variable mim_overlap 84.03e-18
}

# a SPICE number with its scale suffix (Magic writes 2.8394k)
proc netlist::number {text} {
    if {![regexp -nocase {^([-+0-9.e]+)(meg|[tgkmunpf])?$} $text -> mantissa suffix]
            || ![string is double -strict $mantissa]} {
        error "merge: '$text' is not a number"
    }
    set scale [dict get {"" 1 t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15} [string tolower $suffix]]
    return [expr {$mantissa * $scale}]
}

# Magic puts the metal4-over-metal3 overlap between the two plates of every
# cap_mim_m3_1, where the kit's MIM model already holds the plate capacitance, so
# that term is taken off each pair of plate nets again. What other nets couple to
# either plate, and the plates' edge fringe, stays.
proc netlist::drop_mim_overlap {lines} {
    variable mim_overlap
    set plates [dict create]
    foreach line $lines {
        if {![regexp {^X\S+ (\S+) (\S+) sky130_fd_pr__cap_mim_m3_1 (.*)$} $line -> top bottom rest]} {
            continue
        }
        set values [dict create]
        foreach pair $rest {
            lassign [split $pair =] name value
            dict set values [string tolower $name] [number $value]
        }
        if {![dict exists $values w] || ![dict exists $values l]} {
            error "merge: no w or l in '$line'"
        }
        if {$top eq $bottom} {
            continue
        }
        set key [lsort [list $top $bottom]]
        set area [expr {[dict get $values w] * [dict get $values l]}]
        if {![dict exists $plates $key]} {
            dict set plates $key 0.0
        }
        dict set plates $key [expr {[dict get $plates $key] + $area * $mim_overlap}]
    }

    set result {}
    foreach line $lines {
        if {[regexp {^(C\S+) (\S+) (\S+) (\S+)(.*)$} $line -> name a b value rest]} {
            set key [lsort [list $a $b]]
            if {[dict exists $plates $key]} {
                set left [expr {[number $value] - [dict get $plates $key]}]
                if {$left < 0} {
                    error [format "merge: %s between %s and %s is %g F, less than its MIM plates' overlap of %g F" \
                        $name $a $b [number $value] [dict get $plates $key]]
                }
                set line [format "%s %s %s %g%s" $name $a $b $left $rest]
                dict unset plates $key
            }
        }
        lappend result $line
    }
    if {[dict size $plates]} {
        error "merge: no capacitance between the MIM plates [join [dict keys $plates] {, }]"
    }
    return $result
}
