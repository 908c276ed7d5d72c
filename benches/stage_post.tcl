# Figures of the stage bench from stage.data in the run folder.
source [file join [file dirname [info script]] .. scripts bits.tcl]
source [file join [file dirname [info script]] .. scripts stage.tcl]

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
set avdd $env(SIGNOFF_VDD)
set vr [expr {$avdd / 2.0}]
set first_edge 0.25e-6
set period 1e-6
set table [bits::read_table [file join $folder stage.data]]
set times [bits::column $table time]
set outputs [bits::column $table y]

# A point is on the stage's line while it lies within 2 mV of it, the residue accuracy that the settling
# row asks for. That is twice the largest error seen on a single point while the bias settles, so one
# such error cannot end the swing early.
set swing_tolerance 2e-3

# CYCLES
# 0 to 7 search the stage's threshold while the common-mode feedback settles, 8 to 22 sweep the interval
# in steps of 0.092 Vr over its ends and its middle, 23 to 29 continue on both sides to +-1.288 Vr, and
# 30 to 35 search the load stage's threshold
set groups {threshold 0 7 interval 8 22 extended 23 29 load 30 35}
foreach {group first last} $groups {
    foreach name {xs ys ds loads peaks} { set ${group}_$name {} }
    for {set j $first} {$j <= $last} {incr j} {
        set t [expr {$first_edge + $j * $period}]
        set amplify_start [expr {$t + $period / 2.0 + 20e-9}]
        set amplify_end [expr {$t + $period}]
        lappend ${group}_xs [bits::at $table x [expr {$amplify_start - 30e-9}]]
        lappend ${group}_ys [bits::at $table y [expr {$amplify_end - 10e-9}]]
        lappend ${group}_ds [expr {[bits::at $table v(dec) [expr {$t + 0.6 * $period}]] > $avdd / 2.0}]
        if {$group eq "load"} {
            lappend load_loads [expr {[bits::at $table v(dec_load) [expr {$t + 1.05 * $period}]] > $avdd / 2.0}]
        }
        set peak 0.0
        foreach time $times value $outputs {
            if {$time >= $amplify_start && $time <= $amplify_end} { set peak [expr {max($peak, abs($value))}] }
        }
        lappend ${group}_peaks $peak
    }
}

# FIGURES
# Each figure is computed on its own, so one that fails leaves the others printed.
set missing {}
proc attempt {name body} {
    if {[catch {uplevel 1 $body} message]} {
        lappend ::missing "$name: $message"
        return 0
    }
    return 1
}
set figures [dict create]

set have_fit [attempt slope {
    set fit [stage::fit $interval_xs $interval_ys $interval_ds]
    set slope [dict get $fit slope]
    set offset [expr {([dict get $fit intercept0] + [dict get $fit intercept1]) / 2.0}]
    dict set figures slope [format %.5f $slope]
    dict set figures offset_mv [format %.3f [expr {$offset * 1e3}]]
}]

set have_threshold [attempt threshold {
    lassign [stage::threshold $threshold_xs $threshold_ds] threshold band
    dict set figures threshold_mv [format %.3f [expr {$threshold * 1e3}]]
    dict set figures threshold_band_mv [format %.3f [expr {$band * 1e3}]]
}]

# The load stage's comparator reads y, which is its own input, so its threshold is referred to y.
set have_load_threshold [attempt threshold_load {
    set threshold_load [lindex [stage::threshold $load_ys $load_loads] 0]
    dict set figures threshold_load_mv [format %.3f [expr {$threshold_load * 1e3}]]
}]

attempt swing {
    if {!$have_fit} { error "needs the fit of the interval" }
    lassign [stage::swing [concat $interval_xs $extended_xs] [concat $interval_ys $extended_ys] \
        [concat $interval_ds $extended_ds] $fit $swing_tolerance] swing open
    if {$open} {
        puts [format "note: the outputs stay on their line to the end of the sweep, so the swing is at least %.1f mV" \
            [expr {$swing * 1e3}]]
    }

    # A point of the interval mapped past a fixed point runs away, so its residue is the saturated output.
    set residue [tcl::mathfunc::max {*}$interval_peaks]
    foreach y $interval_ys {
        if {abs($y) >= $vr} { set residue [tcl::mathfunc::max $residue {*}$extended_peaks] }
    }
    dict set figures swing_margin_mv [format %.2f [expr {($swing - $residue) * 1e3}]]
    dict set figures swing_mv [format %.2f [expr {$swing * 1e3}]]
}

# In the loop each comparator reads the other stage's output, so the worse of the two thresholds sets the
# share. The load stage is taken to have this stage's slope and offset.
attempt escape_share {
    if {!$have_fit || !$have_threshold || !$have_load_threshold} {
        error "needs the slope, the offset and both thresholds"
    }
    set room [expr {(2.0 - $slope) * $vr / $slope}]
    if {$room <= 0.0} { error "slope [format %.4f $slope] leaves no room inside the fixed points" }
    set shares [lmap value [list $threshold $threshold_load] {
        expr {abs($value + $offset / ($slope - 1.0)) / $room}
    }]
    dict set figures escape_share [format %.4f [tcl::mathfunc::max {*}$shares]]
}

foreach name {slope swing_margin_mv swing_mv threshold_mv threshold_band_mv threshold_load_mv offset_mv escape_share} {
    if {[dict exists $figures $name]} { puts "$name = [dict get $figures $name]" }
}
foreach line $missing { puts stderr "missing $line" }
exit [expr {[llength $missing] > 0}]
