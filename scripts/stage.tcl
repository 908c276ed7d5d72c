# Residue-transfer figures of one stage: slope, offsets, threshold and output swing.

namespace eval stage {}

# Least-squares slope of y against x with one intercept for each decision.
proc stage::fit {xs ys ds} {
    if {[llength $xs] != [llength $ys] || [llength $xs] != [llength $ds]} { error "fit needs equal lists" }
    set num 0.0
    set den 0.0
    set means [dict create]
    foreach d {0 1} {
        set n 0
        set sx 0.0
        set sy 0.0
        foreach x $xs y $ys dd $ds {
            if {$dd != $d} continue
            incr n
            set sx [expr {$sx + $x}]
            set sy [expr {$sy + $y}]
        }
        if {$n < 2} { error "fewer than two points with decision $d" }
        set mx [expr {$sx / $n}]
        set my [expr {$sy / $n}]
        foreach x $xs y $ys dd $ds {
            if {$dd != $d} continue
            set num [expr {$num + ($x - $mx) * ($y - $my)}]
            set den [expr {$den + ($x - $mx) ** 2}]
        }
        dict set means $d [list $mx $my]
    }
    if {$den == 0.0} { error "inputs do not spread" }
    set slope [expr {$num / $den}]
    set result [dict create slope $slope]
    foreach d {0 1} {
        lassign [dict get $means $d] mx my
        dict set result intercept$d [expr {$my - $slope * $mx}]
    }
    return $result
}

# Comparator threshold: midway between the highest input decided low and the lowest decided high.
# Near zero the decision can depend on the previous cycle, so the two may cross; their distance is the
# width of that band.
proc stage::threshold {xs ds} {
    set low {}
    set high {}
    foreach x $xs d $ds {
        if {$d} { lappend high $x } else { lappend low $x }
    }
    if {![llength $low] || ![llength $high]} { error "the threshold sweep holds one decision only" }
    set top [tcl::mathfunc::max {*}$low]
    set bottom [tcl::mathfunc::min {*}$high]
    return [list [expr {($top + $bottom) / 2.0}] [expr {max(0.0, $top - $bottom)}]]
}

# Differential output swing: along each decision's branch, from the middle of the interval outwards,
# the largest |y| reached while every segment between neighbouring points keeps its slope within
# 1 % of the given slope. The smaller of the two directions is returned.
proc stage::swing {xs ys ds slope} {
    set reach {}
    foreach d {0 1} direction {-1 1} {
        set points {}
        foreach x $xs y $ys dd $ds {
            if {$dd == $d} { lappend points [list $x $y] }
        }
        set points [lsort -real -index 0 $points]
        if {$direction < 0} { set points [lreverse $points] }
        if {[llength $points] < 3} { error "too few points on branch $d" }
        set best [expr {abs([lindex $points 0 1])}]
        for {set i 1} {$i < [llength $points]} {incr i} {
            lassign [lindex $points $i-1] x0 y0
            lassign [lindex $points $i] x1 y1
            if {$x1 == $x0} continue
            set local [expr {($y1 - $y0) / ($x1 - $x0)}]
            if {abs($local / $slope - 1.0) > 0.01} break
            set best [expr {max($best, abs($y1))}]
        }
        lappend reach $best
    }
    return [tcl::mathfunc::min {*}$reach]
}
