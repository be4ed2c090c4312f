# ---------------------------------------------------------------------------
# complex.tcl -- complex arithmetic on {re im} pairs
# ---------------------------------------------------------------------------

proc cadd {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar + $br}] [expr {$ai + $bi}]]
}

proc cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}]]
}

proc cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set size [expr {$br*$br + $bi*$bi}]
    if {$size == 0} {
        error "complex division by zero"
    }
    return [list [expr {($ar*$br + $ai*$bi)/$size}] [expr {($ai*$br - $ar*$bi)/$size}]]
}

proc cneg {a} {
    return [list [expr {-[lindex $a 0]}] [expr {-[lindex $a 1]}]]
}

proc cabs {a} {
    return [expr {hypot([lindex $a 0], [lindex $a 1])}]
}

proc cdeg {a} {
    return [expr {atan2([lindex $a 1], [lindex $a 0])*180/acos(-1)}]
}
