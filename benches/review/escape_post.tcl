# Recovery of the escape bench from escape.data in the run folder.
source [file join [file dirname [info script]] .. .. scripts bits.tcl]

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
set avdd $env(SIGNOFF_VDD)
set dvdd [expr {[info exists env(SIGNOFF_DVDD)] ? $env(SIGNOFF_DVDD) : $avdd}]
set first_edge 0.25e-6
set period 1e-6
set kick 26.3e-6
set kick_edge 26
set last_edge 50
set table [bits::read_table [file join $folder escape.data]]

# BEFORE THE KICK
set before [bits::pair $table [expr {$first_edge + $kick_edge * $period}] $period $avdd $dvdd]
if {![dict get $before valid]} { error "valid is low at edge $kick_edge, before the kick" }

# VALID DROPS
set dropped -1
for {set k [expr {$kick_edge + 1}]} {$k <= $last_edge} {incr k} {
    if {![dict get [bits::pair $table [expr {$first_edge + $k * $period}] $period $avdd $dvdd] valid]} {
        set dropped $k
        break
    }
}
if {$dropped < 0} { error "valid stayed high after the kick" }

# SEED
# A's residue at the end of the amplify phase in which the sequencer seeds
set seeded -1
for {set k $dropped} {$k < $last_edge} {incr k} {
    if {[bits::at $table v(seed) [expr {$first_edge + $k * $period + 0.1 * $period}]] > $dvdd / 2.0} {
        set seeded $k
        break
    }
}
if {$seeded < 0} { error "no seed after valid dropped" }
set seed_residue [bits::at $table res_a [expr {$first_edge + ($seeded + 1) * $period - 10e-9}]]

# RECOVERY
set first [bits::first_valid_edge $table $first_edge $period [expr {$last_edge + 1}] $avdd $dvdd $dropped]
if {$first < 0} { error "valid never rose again after the kick" }
set settled [bits::settled_edge $table $first_edge $period $first $last_edge $avdd $dvdd]
if {$settled < 0} { error "no settled counted bit after the kick" }
set rate [bits::rate $table $first_edge $period $settled [expr {$last_edge - $settled + 1}] $avdd $dvdd]

puts "valid_drop_edge = $dropped"
puts [format "seed_residue_vr = %.3f" [expr {$seed_residue / ($avdd / 2.0)}]]
puts [format "recovery_us = %.3f" [expr {($first_edge + $settled * $period - $kick) * 1e6}]]
puts [format "bit_rate_mbps = %.4f" $rate]
