# Tank rail loop inductance

# Loop inductance in pH of two parallel rails of a rectangular section, length, width, thickness and
# centre spacing in um: mu0/pi times ln(d/GMD), with the section's geometric mean distance about
# 0.2235 (w + t). Mutual terms at the ends and the return through the substrate are left out.
proc rail_loop_ph {length width thickness spacing} {
    foreach name {length width thickness spacing} {
        set value [set $name]
        if {![string is double -strict $value] || $value <= 0} {error "rail $name must be a positive number in um, not '$value'"}
    }
    set gmd [expr {0.2235 * ($width + $thickness)}]
    if {$spacing <= $gmd} {error "rails $spacing um apart are closer than their own GMD of $gmd um"}
    return [expr {0.4 * $length * log($spacing / $gmd)}]
}

# Series resistance in ohm of one rail from its sheet resistance, at DC
proc rail_ohm {length width sheet} {
    foreach name {length width sheet} {
        set value [set $name]
        if {![string is double -strict $value] || $value <= 0} {error "rail $name must be a positive number, not '$value'"}
    }
    return [expr {$sheet * $length / $width}]
}
