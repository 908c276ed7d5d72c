# Figures of the loop bench from loop.data in the run folder.
source [file join [file dirname [info script]] .. scripts bits.tcl]

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
set avdd $env(SIGNOFF_VDD)
set dvdd [expr {[info exists env(SIGNOFF_DVDD)] ? $env(SIGNOFF_DVDD) : $avdd}]
set first_edge 0.25e-6
set period 1e-6
set periods 128

set table [bits::read_table [file join $folder loop.data]]
set edges [expr {int(([lindex [bits::column $table time] end] - $first_edge) / $period)}]
set first [bits::first_valid_edge $table $first_edge $period $edges $avdd $dvdd 2]
if {$first < 0} { error "valid never rose" }
if {$first + $periods >= $edges} { error "the run ends before $periods valid periods" }

# BITS
set stream {}
for {set k $first} {$k < $first + $periods} {incr k} {
    set pair [bits::pair $table [expr {$first_edge + $k * $period}] $period $avdd $dvdd]
    append stream [join [dict get $pair bits] ""]
}
puts "bits: $stream"

# FIGURES
set rate [bits::rate $table $first_edge $period $first $periods $avdd $dvdd]
set start [expr {$first_edge + $first * $period}]
set stop [expr {$start + $periods * $period}]
set charge [expr {[bits::at $table q_avdd $stop] - [bits::at $table q_avdd $start]}]
puts [format "bit_rate_mbps = %.4f" $rate]
puts [format "iavdd_ua = %.3f" [expr {$charge / ($stop - $start) * 1e6}]]
