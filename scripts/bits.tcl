# Bit accounting of the whole-circuit benches, read from a wrdata table.

namespace eval bits {}

# TABLE
proc bits::read_table {path} {
    if {![file exists $path]} { error "no table $path" }
    set handle [open $path]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    if {[llength $lines] < 3} { error "table $path holds no data" }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set columns [dict create]
    foreach name $names { dict set columns $name {} }
    set row 1
    foreach line [lrange $lines 1 end] {
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $names]} { error "row $row of $path has [llength $values] fields, not [llength $names]" }
        foreach name $names value $values {
            if {![string is double -strict $value]} { error "row $row of $path: '$value' is not a number" }
            dict lappend columns $name $value
        }
        incr row
    }
    return $columns
}

proc bits::column {table name} {
    foreach key [dict keys $table] {
        if {[string equal -nocase $key $name]} { return [dict get $table $key] }
    }
    error "table has no column $name"
}

# Value of a column at time t, linear between rows; t must lie inside the table.
proc bits::at {table name t} {
    set times [bits::column $table time]
    set values [bits::column $table $name]
    set last [expr {[llength $times] - 1}]
    set step [expr {([lindex $times $last] - [lindex $times 0]) / $last}]
    set index [expr {int(floor(($t - [lindex $times 0]) / $step))}]
    if {$index < 0 || $index >= $last} { error "time $t lies outside the table" }
    while {$index > 0 && [lindex $times $index] > $t} { incr index -1 }
    while {$index < $last - 1 && [lindex $times $index+1] <= $t} { incr index }
    set t0 [lindex $times $index]
    set t1 [lindex $times $index+1]
    set v0 [lindex $values $index]
    set v1 [lindex $values $index+1]
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# BIT CHECKS
# The pair registered at rising edge t holds dec_a, latched at the falling edge before it on stage B's
# residue, and dec_b, latched at the rising edge one period earlier on stage A's residue and captured
# at the falling edge. A bit counts when valid is high, its comparator output is past 10 % or 90 % of
# avdd at its capture edge, it equals the sign of the residue its comparator saw, and that residue lies
# inside the fixed points at +-avdd/2.
proc bits::pair {table t period avdd dvdd} {
    set half [expr {$period / 2.0}]
    set settle [expr {10e-9}]
    set after [expr {$period / 10.0}]
    set valid [expr {[bits::at $table v(valid) [expr {$t + $after}]] > $dvdd / 2.0}]
    set bit0 [expr {[bits::at $table v(b0) [expr {$t + $after}]] > $dvdd / 2.0}]
    set bit1 [expr {[bits::at $table v(b1) [expr {$t + $after}]] > $dvdd / 2.0}]
    set seen_a [bits::at $table res_b [expr {$t - $half - $settle}]]
    set seen_b [bits::at $table res_a [expr {$t - $period - $settle}]]
    set level_a [bits::at $table v(dec_a) $t]
    set level_b [bits::at $table v(dec_b) [expr {$t - $half}]]
    set counted {}
    foreach bit [list $bit0 $bit1] seen [list $seen_a $seen_b] level [list $level_a $level_b] {
        set resolved [expr {$level < 0.1 * $avdd || $level > 0.9 * $avdd}]
        set sign [expr {$seen > 0.0}]
        set inside [expr {abs($seen) < $avdd / 2.0}]
        lappend counted [expr {$valid && $resolved && $bit == $sign && $inside}]
    }
    return [dict create valid $valid bits [list $bit0 $bit1] counted $counted seen [list $seen_a $seen_b]]
}

# First rising edge at or after index start whose pair is flagged valid, or -1.
proc bits::first_valid_edge {table first_edge period count avdd dvdd start} {
    for {set k $start} {$k < $count} {incr k} {
        set t [expr {$first_edge + $k * $period}]
        if {[dict get [bits::pair $table $t $period $avdd $dvdd] valid]} { return $k }
    }
    return -1
}

# Counted bits over the pairs of edges first .. first+periods-1, in Mbit/s.
proc bits::rate {table first_edge period first periods avdd dvdd} {
    set total 0
    for {set k $first} {$k < $first + $periods} {incr k} {
        set t [expr {$first_edge + $k * $period}]
        foreach counted [dict get [bits::pair $table $t $period $avdd $dvdd] counted] { incr total $counted }
    }
    return [expr {$total / ($periods * $period) / 1e6}]
}

# Edge index from which every bit of edges .. last counts and the common mode of stage A is within
# 10 mV of its running band, or -1. The common mode is read at the end of A's sample phase, where its
# outputs are shorted: at the end of amplify it follows the residue by some 25 mV. Even shorted it
# moves by up to 14 mV from cycle to cycle with the bit pattern, so the band is the lowest to the
# highest reading over the last eight edges rather than the reading at the last one.
proc bits::settled_edge {table first_edge period first last avdd dvdd} {
    set shorted [expr {$period / 2.0 - 10e-9}]
    set tail 8
    if {$last - $tail + 1 < $first} { error "fewer than $tail edges after the first valid one" }
    set readings {}
    for {set k [expr {$last - $tail + 1}]} {$k <= $last} {incr k} {
        lappend readings [bits::at $table cm_a [expr {$first_edge + $k * $period + $shorted}]]
    }
    set low [tcl::mathfunc::min {*}$readings]
    set high [tcl::mathfunc::max {*}$readings]
    set settled -1
    for {set k $last} {$k >= $first} {incr k -1} {
        set t [expr {$first_edge + $k * $period}]
        set pair [bits::pair $table $t $period $avdd $dvdd]
        set cm [bits::at $table cm_a [expr {$t + $shorted}]]
        if {[lsearch [dict get $pair counted] 0] >= 0 || $cm < $low - 0.010 || $cm > $high + 0.010} { break }
        set settled $k
    }
    return $settled
}

# DIVERGENCE
# Cycles until two loops' decisions differ, counting the cycle whose rising edge k (k = 1 ..) reads
# dec_a and whose falling edge reads dec_b; a run of edges cycles long with no difference gives
# edges + 1, which no limit passes. A decision that is not resolved past 10 % or 90 % of avdd fails.
proc bits::divergence {table first_edge period edges avdd} {
    for {set k 0} {$k < $edges} {incr k} {
        set rise [expr {$first_edge + $k * $period}]
        foreach {name t} [list a $rise b [expr {$rise + $period / 2.0}]] {
            set one [bits::at $table v(dec_${name}1) $t]
            set two [bits::at $table v(dec_${name}2) $t]
            foreach level [list $one $two] {
                if {$level > 0.1 * $avdd && $level < 0.9 * $avdd} {
                    error "dec_$name at $t s is not resolved ($level V)"
                }
            }
            if {($one > $avdd / 2.0) != ($two > $avdd / 2.0)} { return [expr {$k + 1}] }
        }
    }
    return [expr {$edges + 1}]
}

# Cycles until the two loops' residues lie more than limit apart: cycle k (k = 1 ..) holds stage A's
# residue at the end of the amplify phase that ends at rising edge k - 1 and stage B's at the falling
# edge after it. None apart gives edges + 1.
proc bits::residue_divergence {table first_edge period edges limit} {
    for {set k 0} {$k < $edges} {incr k} {
        set rise [expr {$first_edge + $k * $period}]
        foreach {name t} [list a [expr {$rise - 10e-9}] b [expr {$rise + $period / 2.0 - 10e-9}]] {
            set one [bits::at $table res_${name}1 $t]
            set two [bits::at $table res_${name}2 $t]
            if {abs($two - $one) > $limit} { return [expr {$k + 1}] }
        }
    }
    return [expr {$edges + 1}]
}
