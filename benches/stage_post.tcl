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

# CYCLES
# 0 and 1 settle the bias, 2 to 22 sweep the interval, 23 to 31 step 0.5 mV across the threshold,
# 32 to 47 extend the sweep to +-1.3 Vr
set groups {interval 2 22 threshold 23 31 extended 32 47}
foreach {group first last} $groups {
    foreach name {xs ys ds peaks} { set ${group}_$name {} }
    for {set j $first} {$j <= $last} {incr j} {
        set t [expr {$first_edge + $j * $period}]
        set amplify_start [expr {$t + $period / 2.0 + 20e-9}]
        set amplify_end [expr {$t + $period}]
        lappend ${group}_xs [bits::at $table x [expr {$amplify_start - 30e-9}]]
        lappend ${group}_ys [bits::at $table y [expr {$amplify_end - 10e-9}]]
        lappend ${group}_ds [expr {[bits::at $table v(dec) [expr {$t + 0.6 * $period}]] > $avdd / 2.0}]
        set peak 0.0
        foreach time $times value $outputs {
            if {$time >= $amplify_start && $time <= $amplify_end} { set peak [expr {max($peak, abs($value))}] }
        }
        lappend ${group}_peaks $peak
    }
}

# FIGURES
set fit [stage::fit $interval_xs $interval_ys $interval_ds]
set slope [dict get $fit slope]
set offset [expr {([dict get $fit intercept0] + [dict get $fit intercept1]) / 2.0}]
lassign [stage::threshold $threshold_xs $threshold_ds] threshold band
set swing [stage::swing [concat $interval_xs $extended_xs] [concat $interval_ys $extended_ys] \
    [concat $interval_ds $extended_ds] $slope]

# A point of the interval mapped past a fixed point runs away, so its residue is the saturated output.
set residue [tcl::mathfunc::max {*}$interval_peaks]
foreach y $interval_ys {
    if {abs($y) >= $vr} { set residue [tcl::mathfunc::max $residue {*}$extended_peaks] }
}
set room [expr {(2.0 - $slope) * $vr / $slope}]
if {$room <= 0.0} { error "slope [format %.4f $slope] leaves no room inside the fixed points" }
set escape [expr {abs($threshold + $offset / ($slope - 1.0)) / $room}]

puts [format "slope = %.5f" $slope]
puts [format "swing_margin_mv = %.2f" [expr {($swing - $residue) * 1e3}]]
puts [format "swing_mv = %.2f" [expr {$swing * 1e3}]]
puts [format "threshold_mv = %.3f" [expr {$threshold * 1e3}]]
puts [format "threshold_band_mv = %.3f" [expr {$band * 1e3}]]
puts [format "offset_mv = %.3f" [expr {$offset * 1e3}]]
puts [format "escape_share = %.4f" $escape]
