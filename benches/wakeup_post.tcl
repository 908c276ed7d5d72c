# Figures of the wakeup bench from wakeup.data in the run folder.
source [file join [file dirname [info script]] .. scripts bits.tcl]

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
set avdd $env(SIGNOFF_VDD)
set dvdd [expr {[info exists env(SIGNOFF_DVDD)] ? $env(SIGNOFF_DVDD) : $avdd}]
set first_edge 0.25e-6
set period 1e-6
set table [bits::read_table [file join $folder wakeup.data]]

# ENABLES
# en rises at 2.1 us and 46.1 us and stays high for 34 cycles; edges 2 .. 35 and 46 .. 79 follow it
set worst_first 0.0
set worst_rate 1e9
set worst_held 0.0
set worst_seeded 0.0
foreach {rise first_edge_index last_edge_index} {2.1e-6 2 35 46.1e-6 46 79} {
    set first [bits::first_valid_edge $table $first_edge $period [expr {$last_edge_index + 1}] $avdd $dvdd $first_edge_index]
    if {$first < 0} { error "valid never rose after the enable at $rise s" }
    set periods [expr {$last_edge_index - $first + 1}]
    set rate [bits::rate $table $first_edge $period $first $periods $avdd $dvdd]
    set settled [bits::settled_edge $table $first_edge $period $first $last_edge_index $avdd $dvdd]
    if {$settled < 0} { error "no settled counted bit after the enable at $rise s" }
    set delay [expr {($first_edge + $settled * $period - $rise) * 1e6}]

    # SEED CYCLE
    # B must stay in its sample configuration, outputs shorted, through the seed cycle, and A's seeded
    # residue must lie well inside the interval.
    set seed_edge -1
    for {set k $first_edge_index} {$k < $first} {incr k} {
        if {[bits::at $table v(seed) [expr {$first_edge + $k * $period + 0.1 * $period}]] > $dvdd / 2.0} {
            set seed_edge $k
            break
        }
    }
    if {$seed_edge < 0} { error "no seed before the first valid edge after the enable at $rise s" }
    set seed_time [expr {$first_edge + $seed_edge * $period}]
    set held [bits::at $table res_b [expr {$seed_time + $period / 2.0 - 10e-9}]]
    set seeded [bits::at $table res_a [expr {$seed_time + $period - 10e-9}]]
    set worst_held [expr {max($worst_held, abs($held))}]
    set worst_seeded [expr {max($worst_seeded, abs($seeded) / ($avdd / 2.0))}]
    puts [format "enable at %.1f us: first valid edge %d, settled edge %d, %.4f Mbit/s" [expr {$rise * 1e6}] $first $settled $rate]
    set worst_first [expr {max($worst_first, $delay)}]
    set worst_rate [expr {min($worst_rate, $rate)}]
}

puts [format "first_valid_us = %.3f" $worst_first]
puts [format "bit_rate_mbps = %.4f" $worst_rate]
puts [format "seed_hold_b_mv = %.2f" [expr {$worst_held * 1e3}]]
puts [format "seed_residue_vr = %.3f" $worst_seeded]
