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

# SETTLING
# A 20 us table at 5 ns with every bit counted; cm_a is given at each edge's shorted read-out time and
# held between them.
proc cm_table {name levels} {
    set rows {}
    for {set i 0} {$i <= 4000} {incr i} {
        set t [expr {$i * 5e-9}]
        set edge [expr {min(int(floor(($t - 0.25e-6) / 1e-6)), [llength $levels] - 1)}]
        set cm [lindex $levels [expr {max($edge, 0)}]]
        lappend rows "$t -0.2 0.3 $cm 1.2 0.0 1.2 1.2 0.0 0"
    }
    bits::read_table [write_table $name "time res_a res_b cm_a v(dec_a) v(dec_b) v(valid) v(b0) v(b1) q_avdd" $rows]
}

test settled-ripple {a 5 mV ripple about the settled level does not hold the first edge back} -body {
    set table [cm_table ripple.data {0.50 0.53 0.54 0.535 0.54 0.53 0.535 0.545 0.53 0.54 0.535 0.54 0.53 0.545 0.53 0.535 0.54 0.53 0.545}]
    bits::settled_edge $table 0.25e-6 1e-6 2 18 1.2 1.2
} -result 2

test settled-ripple-reversed {the same ripple in the other order gives the same edge} -body {
    set table [cm_table ripple2.data {0.50 0.53 0.545 0.53 0.54 0.535 0.53 0.545 0.53 0.54 0.535 0.54 0.53 0.545 0.535 0.53 0.54 0.535 0.54}]
    bits::settled_edge $table 0.25e-6 1e-6 2 18 1.2 1.2
} -result 2

test settled-approach {a level 11 mV low at edge 4 and 9 mV low at edge 5 settles at 5} -body {
    set table [cm_table approach.data {0.40 0.45 0.50 0.52 0.529 0.531 0.54 0.54 0.54 0.54 0.54 0.54 0.54 0.54 0.54 0.54 0.54 0.54 0.54}]
    bits::settled_edge $table 0.25e-6 1e-6 2 18 1.2 1.2
} -result 5

test settled-from-above {an approach from above settles at the same edge} -body {
    set table [cm_table above.data {0.70 0.65 0.60 0.56 0.551 0.549 0.54 0.54 0.54 0.54 0.54 0.54 0.54 0.54 0.54 0.54 0.54 0.54 0.54}]
    bits::settled_edge $table 0.25e-6 1e-6 2 18 1.2 1.2
} -result 5

test settled-band-top {a reading 11 mV above the top of a 10 mV band holds the edge back} -body {
    set table [cm_table bandtop.data {0.50 0.52 0.53 0.545 0.551 0.549 0.53 0.54 0.53 0.54 0.53 0.54 0.53 0.54 0.53 0.54 0.53 0.54 0.53}]
    bits::settled_edge $table 0.25e-6 1e-6 2 18 1.2 1.2
} -result 5

test settled-short {fewer than eight edges after the first fails} -body {
    set table [cm_table short.data {0.54 0.54 0.54 0.54 0.54 0.54 0.54 0.54 0.54 0.54}]
    bits::settled_edge $table 0.25e-6 1e-6 5 9 1.2 1.2
} -returnCodes error -match glob -result {fewer than 8 edges*}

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

test threshold-bisection {a bisection sequence gives the midpoint of its last bracket} -body {
    set xs {0.0 0.008 0.004 0.002 0.001 0.0015 0.00075 0.00275}
    set ds {0 1 1 1 0 0 0 1}
    lmap value [stage::threshold $xs $ds] {format %.6f $value}
} -result {0.001750 0.000000}

test threshold-bisection-band {an end point decided against its side widens the band} -body {
    set xs {0.0 -0.008 -0.004 -0.002 -0.003 -0.0025 -0.00325 -0.00125}
    set ds {1 0 0 1 0 0 1 1}
    lmap value [stage::threshold $xs $ds] {format %.6f $value}
} -result {-0.002875 0.000750}

# THRESHOLD SEARCH
# The bench's search driven by an ideal comparator: the codes (0.25 mV) of its eight cycles, then the
# code after the search ends.
proc search_codes {threshold} {
    set binary [makeFile {} threshold_search.vvp]
    exec iverilog -g2012 -o $binary [file join $::root tests cases threshold_search_tb.sv] \
        [file join $::root benches threshold_search.sv]
    lindex [split [exec vvp -n $binary +threshold=$threshold] "\n"] 0
}

test search-positive {a threshold of 1.75 mV is bracketed and probed 1 mV either side} -body {
    search_codes 1.75
} -result {0 32 16 8 4 6 3 11 0}

test search-negative {a threshold of -5.3 mV is found within 0.25 mV} -body {
    search_codes -5.3
} -result {0 -32 -16 -24 -20 -22 -25 -17 0}

test search-out-of-range {a threshold beyond 16 mV leaves one decision} -body {
    set codes [lrange [search_codes 20] 0 7]
    stage::threshold [lmap code $codes {expr {$code * 0.25e-3}}] [lmap code $codes {expr {$code * 0.25 > 20}}]
} -returnCodes error -match glob -result {*one decision*}

# SWING
# Ideal stage y = 2x -+ 1 on x = +-0.1 .. +-2.0, clipped at high and low.
proc clipped_stage {high low} {
    set xs {}
    set ys {}
    set ds {}
    for {set i 1} {$i <= 20} {incr i} {
        foreach x [list [expr {$i * 0.1}] [expr {-$i * 0.1}]] {
            set d [expr {$x > 0}]
            lappend xs $x
            lappend ys [expr {min($high, max($low, 2.0 * $x - ($d ? 1.0 : -1.0)))}]
            lappend ds $d
        }
    }
    return [list $xs $ys $ds]
}
set ideal_fit {slope 2.0 intercept0 1.0 intercept1 -1.0}

proc rounded {values} { lmap value $values {format %.6f $value} }

test swing-known {the negative clip at 1.5 gives 1.4 plus a quarter of the last step} -body {
    lassign [clipped_stage 2.1 -1.5] xs ys ds
    rounded [stage::swing $xs $ys $ds $ideal_fit 0.025]
} -result {1.425000 0.000000}

test swing-smaller-positive {the positive side is picked when it is the smaller} -body {
    lassign [clipped_stage 1.5 -2.1] xs ys ds
    rounded [stage::swing $xs $ys $ds $ideal_fit 0.025]
} -result {1.425000 0.000000}

test swing-larger-ignored {a larger clip on the other side does not change the swing} -body {
    lassign [clipped_stage 2.9 -1.5] xs ys ds
    rounded [stage::swing $xs $ys $ds $ideal_fit 0.025]
} -result {1.425000 0.000000}

test swing-double {twice the outputs and tolerance give twice the swing} -body {
    lassign [clipped_stage 2.1 -1.5] xs ys ds
    set doubled [lmap y $ys {expr {2.0 * $y}}]
    rounded [stage::swing $xs $doubled $ds {slope 4.0 intercept0 2.0 intercept1 -2.0} 0.05]
} -result {2.850000 0.000000}

test swing-swapped-sign {an inverted stage has the same swing} -body {
    lassign [clipped_stage 2.1 -1.5] xs ys ds
    set inverted [lmap y $ys {expr {-$y}}]
    rounded [stage::swing $xs $inverted $ds {slope -2.0 intercept0 -1.0 intercept1 1.0} 0.025]
} -result {1.425000 0.000000}

test swing-order {the swing does not depend on the order of the points} -body {
    lassign [clipped_stage 2.1 -1.5] xs ys ds
    expr {[stage::swing $xs $ys $ds $ideal_fit 0.025] eq
        [stage::swing [lreverse $xs] [lreverse $ys] [lreverse $ds] $ideal_fit 0.025]}
} -result 1

test swing-open {a stage that never leaves its line reaches the end of the sweep} -body {
    lassign [clipped_stage 10 -10] xs ys ds
    rounded [stage::swing $xs $ys $ds $ideal_fit 0.025]
} -result {3.000000 1.000000}

test swing-first-off {an output off its line next to zero fails} -body {
    lassign [clipped_stage 0.1 -1.5] xs ys ds
    stage::swing $xs $ys $ds $ideal_fit 0.025
} -returnCodes error -match glob -result {*already off its line}

test swing-unequal {lists of unequal length fail} -body {
    stage::swing {0.1 0.2} {0.1} {1 1} $ideal_fit 0.025
} -returnCodes error -match glob -result {*equal lists}

# Interval (first 21 rows) and extended sweep of the first stage bench at fast, which read a swing of
# 554 mV: the first interval point was 1 mV off while the bias settled.
proc stage_case {name} {
    set handle [open [file join $::root tests cases $name]]
    gets $handle
    set xs {}
    set ys {}
    set ds {}
    while {[gets $handle line] >= 0} {
        lassign $line x y d
        lappend xs $x
        lappend ys $y
        lappend ds $d
    }
    close $handle
    return [list $xs $ys $ds]
}

proc case_swing {xs ys ds} {
    set fit [stage::fit [lrange $xs 0 20] [lrange $ys 0 20] [lrange $ds 0 20]]
    lindex [stage::swing $xs $ys $ds $fit 2e-3] 0
}

test swing-fast-case {the fast case reaches past 970 mV and stops before 1031 mV} -body {
    lassign [stage_case stage_fast.txt] xs ys ds
    set swing [case_swing $xs $ys $ds]
    expr {$swing > 0.970 && $swing < 1.031}
} -result 1

test swing-one-point {1 mV on any one point moves the swing by one step of 63 mV at most} -body {
    lassign [stage_case stage_fast.txt] xs ys ds
    set swing [case_swing $xs $ys $ds]
    set worst 0.0
    for {set i 0} {$i < [llength $ys]} {incr i} {
        foreach error {-0.001 0.001} {
            set moved [lreplace $ys $i $i [expr {[lindex $ys $i] + $error}]]
            set worst [expr {max($worst, abs([case_swing $xs $moved $ds] - $swing))}]
        }
    }
    expr {$worst <= 0.063}
} -result 1

# POST
# A stage.data table of the bench's 36 cycles for an ideal stage with slope k, clipped at +-0.9 V, whose
# comparator decides high above threshold. The load stage's comparator decides high when y at the end of
# amplify lies above threshold_load and holds that decision for a period. The search cycles take the
# given fine inputs, the load's as codes of 0.25 mV added to 0.488 Vr.
proc stage_table {name threshold fine threshold_load load_codes} {
    set k 1.923
    set vr 0.6
    set inputs $fine
    foreach u {-0.92 -0.828 -0.736 -0.644 -0.276 -0.184 -0.092 0 0.092 0.184 0.276 0.644 0.736 0.828 0.92} {
        lappend inputs [expr {$u * $vr}]
    }
    foreach u {-1.012 1.104 -1.104 1.196 -1.196 1.288 -1.288} { lappend inputs [expr {$u * $vr}] }
    foreach code $load_codes { lappend inputs [expr {0.488 * $vr + $code * 0.25e-3}] }
    set last [expr {[llength $inputs] - 1}]
    set outputs {}
    foreach x $inputs {
        set d [expr {$x > $threshold}]
        lappend outputs [expr {min(0.9, max(-0.9, $k * $x - ($d ? 1 : -1) * ($k - 1) * $vr))}]
    }
    set rows {}
    for {set i 0} {$i <= 7260} {incr i} {
        set t [expr {$i * 5e-9}]
        set j [expr {int(floor(($t - 0.25e-6) / 1e-6))}]
        set phase [expr {$t - 0.25e-6 - $j * 1e-6}]
        set x [lindex $inputs [expr {max(0, min($last, $j))}]]
        set y 0.0
        set dec 0.0
        if {$j >= 0 && $phase >= 0.5e-6} {
            set y [lindex $outputs [expr {min($last, $j)}]]
            set dec [expr {$x > $threshold ? 1.2 : 0.0}]
        }
        set dec_load 0.0
        if {$j >= 1 && [lindex $outputs [expr {min($last, $j - 1)}]] > $threshold_load} { set dec_load 1.2 }
        lappend rows "$t $x $y $dec $dec_load"
    }
    write_table $name "time x y v(dec) v(dec_load)" $rows
    return [file dirname [file join $::scratch $name]]
}

# Search inputs of an ideal bisection: the stage's threshold at 1.75 mV and the load's at 4.93 mV on y,
# where its inputs run from 9.25 mV down to 4.44 mV.
set dut_fine {0.0 0.008 0.004 0.002 0.001 0.0015 0.00075 0.00275}
set load_codes {0 -32 -16 -8 -12 -10}
set room [expr {0.077 * 0.6 / 1.923}]

proc run_post {folder} {
    set code [catch {exec env SIGNOFF_DIR=$folder SIGNOFF_VDD=1.2 tclsh [file join $::root benches stage_post.tcl] 2>@1} output]
    return [list $code $output]
}

test post-figures {an ideal stage gives every figure} -body {
    makeDirectory ideal
    stage_table ideal/stage.data 0.00175 $dut_fine 0.00493 $load_codes
    lassign [run_post [file join $::scratch ideal]] code output
    set names [regexp -all -inline -line {^\w+(?= = )} $output]
    regexp {slope = (\S+)} $output -> slope
    regexp {threshold_mv = (\S+)} $output -> threshold
    list $code $names [near $slope 1.923 1e-4] $threshold
} -result {0 {slope swing_margin_mv swing_mv threshold_mv threshold_band_mv threshold_load_mv offset_mv escape_share} 1 1.750}

test post-load-threshold {the load's threshold is midway between its closest decisions on y} -body {
    makeDirectory load
    stage_table load/stage.data 0.00175 $dut_fine 0.00493 $load_codes
    lassign [run_post [file join $::scratch load]] code output
    regexp {threshold_load_mv = (\S+)} $output -> threshold
    set lowest_high [expr {1.923 * (0.488 * 0.6 - 8 * 0.25e-3) - 0.923 * 0.6}]
    set highest_low [expr {1.923 * (0.488 * 0.6 - 10 * 0.25e-3) - 0.923 * 0.6}]
    near $threshold [expr {($lowest_high + $highest_low) / 2 * 1e3}] 1e-3
} -result 1

test post-escape-load {the load's threshold sets the escape share when it is the worse} -body {
    makeDirectory worse_load
    stage_table worse_load/stage.data 0.00175 $dut_fine 0.00493 $load_codes
    lassign [run_post [file join $::scratch worse_load]] code output
    regexp {threshold_load_mv = (\S+)} $output -> threshold
    regexp {escape_share = (\S+)} $output -> escape
    near $escape [expr {$threshold * 1e-3 / $room}] 2e-4
} -result 1

test post-escape-stage {the stage's threshold sets the escape share when it is the worse} -body {
    makeDirectory worse_stage
    stage_table worse_stage/stage.data 0.00175 $dut_fine -0.0005 {0 -32 -16 -24 -20 -22}
    lassign [run_post [file join $::scratch worse_stage]] code output
    regexp {threshold_load_mv = (\S+)} $output -> threshold
    regexp {escape_share = (\S+)} $output -> escape
    list [expr {abs($threshold) < 1.75}] [near $escape [expr {1.75e-3 / $room}] 2e-4]
} -result {1 1}

test post-one-decision {a threshold search with one decision leaves the other figures printed and fails} -body {
    makeDirectory above
    stage_table above/stage.data -0.05 {0.0 -0.008 -0.012 -0.014 -0.015 -0.0155 -0.01675 -0.01475} \
        0.00493 $load_codes
    lassign [run_post [file join $::scratch above]] code output
    list $code [regexp -all -inline -line {^\w+(?= = )} $output] [regexp {missing threshold: .*one decision} $output]
} -result {1 {slope swing_margin_mv swing_mv threshold_load_mv offset_mv} 1}

test post-load-one-decision {a load search with one decision leaves the stage's figures printed and fails} -body {
    makeDirectory load_above
    stage_table load_above/stage.data 0.00175 $dut_fine 0.05 {0 32 48 56 60 62}
    lassign [run_post [file join $::scratch load_above]] code output
    list $code [regexp -all -inline -line {^\w+(?= = )} $output] [regexp {missing threshold_load: .*one decision} $output]
} -result {1 {slope swing_margin_mv swing_mv threshold_mv threshold_band_mv offset_mv} 1}

test post-missing-table {a run folder without stage.data fails} -body {
    lindex [run_post [makeDirectory empty]] 0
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
