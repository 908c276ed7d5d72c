package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] fraying_post_[pid]]
file mkdir $scratch
configure -tmpdir $scratch
source [file join $root scripts bits.tcl]
source [file join $root scripts stage.tcl]

proc write_table {name header rows} {
    return [makeFile [join [concat [list $header] $rows] "\n"] $name]
}

proc near {a b tolerance} { expr {abs($a - $b) <= $tolerance} }

# TABLE
test table-missing {a missing table fails} -body {
    bits::read_table /nonexistent/loop.data
} -returnCodes error -match glob -result {no table*}

test table-garbled {a non-numeric field fails} -body {
    bits::read_table [write_table garbled.data "time a" {"0 1" "1e-9 x" "2e-9 3"}]
} -returnCodes error -match glob -result {*is not a number}

test table-short-row {a row with a missing field fails} -body {
    bits::read_table [write_table short.data "time a" {"0 1" "1e-9" "2e-9 3"}]
} -returnCodes error -match glob -result {*fields*}

test table-interpolation {values between rows are linear} -body {
    set table [bits::read_table [write_table ramp.data "time a" {"0 0" "1e-9 2" "2e-9 4"}]]
    bits::at $table a 1.5e-9
} -result 3.0

test table-outside {a time past the table fails} -body {
    set table [bits::read_table [write_table ramp2.data "time a" {"0 0" "1e-9 2" "2e-9 4"}]]
    bits::at $table a 5e-9
} -returnCodes error -match glob -result {*outside*}

# BITS
# A 3 us table at 5 ns with constant residues; the pair at the edge 2 us is judged.
proc bit_table {name res_a res_b dec_a dec_b b0 b1 valid} {
    set rows {}
    for {set i 0} {$i <= 600} {incr i} {
        set t [expr {$i * 5e-9}]
        lappend rows "$t $res_a $res_b 0.6 $dec_a $dec_b $valid $b0 $b1 0"
    }
    bits::read_table [write_table $name "time res_a res_b cm_a v(dec_a) v(dec_b) v(valid) v(b0) v(b1) q_avdd" $rows]
}

test pair-counts {resolved bits that equal the residue signs count} -body {
    set table [bit_table good.data -0.2 0.3 1.2 0.0 1.2 0.0 1.2]
    dict get [bits::pair $table 2e-6 1e-6 1.2 1.2] counted
} -result {1 1}

test pair-swapped-sign {a bit against the sign of its residue does not count} -body {
    set table [bit_table swapped.data 0.2 0.3 1.2 0.0 1.2 0.0 1.2]
    dict get [bits::pair $table 2e-6 1e-6 1.2 1.2] counted
} -result {1 0}

test pair-unresolved {a comparator output at mid-rail does not count} -body {
    set table [bit_table metastable.data -0.2 0.3 0.6 0.0 1.2 0.0 1.2]
    dict get [bits::pair $table 2e-6 1e-6 1.2 1.2] counted
} -result {0 1}

test pair-escaped {a residue beyond the fixed points does not count} -body {
    set table [bit_table escaped.data -0.2 0.65 1.2 0.0 1.2 0.0 1.2]
    dict get [bits::pair $table 2e-6 1e-6 1.2 1.2] counted
} -result {0 1}

test pair-invalid {nothing counts while valid is low} -body {
    set table [bit_table invalid.data -0.2 0.3 1.2 0.0 1.2 0.0 0.0]
    dict get [bits::pair $table 2e-6 1e-6 1.2 1.2] counted
} -result {0 0}

test rate-full {two counted bits each period give 2 Mbit/s} -body {
    set table [bit_table rate.data -0.2 0.3 1.2 0.0 1.2 0.0 1.2]
    bits::rate $table 0.25e-6 1e-6 1 2 1.2 1.2
} -result 2.0

# STAGE
set k 1.923
set xs {}
set ys {}
set ds {}
foreach u {-0.9 -0.6 -0.3 -0.1 0.1 0.3 0.6 0.9} {
    set x [expr {$u * 0.6}]
    set d [expr {$x > 0}]
    lappend xs $x
    lappend ys [expr {$k * $x - ($d ? 1 : -1) * 0.5538 + 0.002}]
    lappend ds $d
}

test fit-slope {the slope of an ideal map is recovered} -body {
    near [dict get [stage::fit $xs $ys $ds] slope] $k 1e-9
} -result 1

test fit-double {twice the outputs give twice the slope} -body {
    set doubled [lmap y $ys {expr {2 * $y}}]
    near [dict get [stage::fit $xs $doubled $ds] slope] [expr {2 * $k}] 1e-9
} -result 1

test fit-offset {intercepts carry the residue offset} -body {
    set fit [stage::fit $xs $ys $ds]
    near [expr {([dict get $fit intercept0] + [dict get $fit intercept1]) / 2}] 0.002 1e-9
} -result 1

test fit-one-decision {one decision only fails} -body {
    stage::fit {0.1 0.2 0.3} {1 2 3} {1 1 1}
} -returnCodes error -match glob -result {fewer than two*}

test threshold-ascending {threshold from an ascending sweep} -body {
    stage::threshold {-0.002 -0.001 0.0 0.001 0.002} {0 0 0 1 1}
} -result {0.0005 0.0}

test threshold-descending {the same threshold from the reversed sweep} -body {
    stage::threshold {0.002 0.001 0.0 -0.001 -0.002} {1 1 0 0 0}
} -result {0.0005 0.0}

test threshold-negative {a threshold below zero keeps its sign} -body {
    stage::threshold {-0.002 -0.001 0.0 0.001} {0 1 1 1}
} -result {-0.0015 0.0}

test threshold-band {crossed decisions give the midpoint and the width of the band} -body {
    stage::threshold {-0.002 -0.001 0.001 0.002} {0 1 0 1}
} -result {0.0 0.002}

test threshold-one-decision {a sweep with one decision fails} -body {
    stage::threshold {-0.002 -0.001} {1 1}
} -returnCodes error -match glob -result {*one decision*}

# Branch d=1 saturates at +0.65 V, branch d=0 at -0.55 V.
proc clipped {x} {
    set d [expr {$x > 0}]
    set y [expr {1.923 * $x - ($d ? 1 : -1) * 0.5538}]
    return [list [expr {min(0.65, max(-0.55, $y))}] $d]
}

test swing-smaller-side {the swing is the smaller of the two directions} -body {
    set sx {}
    set sy {}
    set sd {}
    foreach x {-0.8 -0.75 -0.7 -0.65 -0.6 -0.55 -0.5 -0.3 -0.1 0.1 0.3 0.5 0.55 0.6 0.65 0.7 0.75 0.8} {
        lassign [clipped $x] y d
        lappend sx $x
        lappend sy $y
        lappend sd $d
    }
    set swing [stage::swing $sx $sy $sd 1.923]
    expr {$swing > 0.45 && $swing < 0.55}
} -result 1

test swing-order {the swing does not depend on the order of the points} -body {
    set sx {}
    set sy {}
    set sd {}
    foreach x {0.8 -0.8 0.75 -0.75 0.7 -0.7 0.65 -0.65 0.6 -0.6 0.55 -0.55 0.5 -0.5 0.3 -0.3 0.1 -0.1} {
        lassign [clipped $x] y d
        lappend sx $x
        lappend sy $y
        lappend sd $d
    }
    set first [stage::swing $sx $sy $sd 1.923]
    set second [stage::swing [lreverse $sx] [lreverse $sy] [lreverse $sd] 1.923]
    expr {$first == $second}
} -result 1

# DIVERGENCE
# Decisions of two loops, 10 us at 5 ns; loop 2 flips dec_b from t = 3.2 us on.
proc divergence_table {name flip_at unresolved_at} {
    set rows {}
    for {set i 0} {$i <= 2000} {incr i} {
        set t [expr {$i * 5e-9}]
        set b2 [expr {$t >= $flip_at ? 0.0 : 1.2}]
        set a2 [expr {$t >= $unresolved_at ? 0.6 : 0.0}]
        lappend rows "$t 0.0 1.2 $a2 $b2"
    }
    bits::read_table [write_table $name "time v(dec_a1) v(dec_b1) v(dec_a2) v(dec_b2)" $rows]
}

test divergence-cycle {the first differing decision gives its cycle} -body {
    bits::divergence [divergence_table differ.data 3.2e-6 1] 1e-6 1e-6 8 1.2
} -result 3

test divergence-none {identical streams give one more than the edges run} -body {
    bits::divergence [divergence_table same.data 1 1] 1e-6 1e-6 8 1.2
} -result 9

test divergence-unresolved {an unresolved decision fails} -body {
    bits::divergence [divergence_table mid.data 1 2.2e-6] 1e-6 1e-6 8 1.2
} -returnCodes error -match glob -result {*not resolved*}

cleanupTests
file delete -force $scratch
