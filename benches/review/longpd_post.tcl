# Wake-up after the long power-down, from longpd.data in the run folder.
source [file join [file dirname [info script]] .. .. scripts bits.tcl]

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
set avdd $env(SIGNOFF_VDD)
set dvdd [expr {[info exists env(SIGNOFF_DVDD)] ? $env(SIGNOFF_DVDD) : $avdd}]
set first_edge 0.25e-6
set period 1e-6
set rise 1039.1e-6
set table [bits::read_table [file join $folder longpd.data]]

# edges 1039 .. 1072 follow the second enable
set first [bits::first_valid_edge $table $first_edge $period 1073 $avdd $dvdd 1039]
if {$first < 0} { error "valid never rose after the long power-down" }
set settled [bits::settled_edge $table $first_edge $period $first 1072 $avdd $dvdd]
if {$settled < 0} { error "no settled counted bit after the long power-down" }
set rate [bits::rate $table $first_edge $period $first [expr {1072 - $first + 1}] $avdd $dvdd]

puts [format "first_valid_us = %.3f" [expr {($first_edge + $settled * $period - $rise) * 1e6}]]
puts [format "bit_rate_mbps = %.4f" $rate]
