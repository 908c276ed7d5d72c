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
    if {![llength $low] || ![llength $high]} { error "the threshold search holds one decision only" }
    set top [tcl::mathfunc::max {*}$low]
    set bottom [tcl::mathfunc::min {*}$high]
    return [list [expr {($top + $bottom) / 2.0}] [expr {max(0.0, $top - $bottom)}]]
}

# Differential output swing. Every point is compared with the line fitted for its decision. For each sign
# of y the points of both decisions are walked in order of |y| from zero, and that sign reaches the |y|
# at which the deviation first exceeds the tolerance, interpolated between the last point within it and
# the first one beyond (of equal outputs, the one nearer its line comes first). The smaller sign is
# returned as {swing open}, with open set when that sign never left its line, so that its reach is only
# the largest |y| swept.
proc stage::swing {xs ys ds fit tolerance} {
    if {[llength $xs] != [llength $ys] || [llength $xs] != [llength $ds]} { error "swing needs equal lists" }
    set slope [dict get $fit slope]
    set reaches {}
    foreach sign {1 -1} {
        set points {}
        foreach x $xs y $ys d $ds {
            if {$sign * $y <= 0.0} continue
            set line [expr {$slope * $x + [dict get $fit intercept$d]}]
            lappend points [list [expr {$sign * $y}] [expr {abs($y - $line)}]]
        }
        if {[llength $points] < 2} { error "too few outputs of sign $sign" }
        set points [lsort -real -index 0 [lsort -real -index 1 $points]]

        lassign [lindex $points 0] level0 deviation0
        if {$deviation0 > $tolerance} { error "the smallest output of sign $sign is already off its line" }
        set reach $level0
        set open 1
        foreach point [lrange $points 1 end] {
            lassign $point level1 deviation1
            if {$deviation1 > $tolerance} {
                set share [expr {($tolerance - $deviation0) / ($deviation1 - $deviation0)}]
                set reach [expr {$level0 + $share * ($level1 - $level0)}]
                set open 0
                break
            }
            set reach $level1
            lassign $point level0 deviation0
        }
        lappend reaches [list $reach $open]
    }
    return [lindex [lsort -real -index 0 $reaches] 0]
}
