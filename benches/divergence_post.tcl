# Cycles until the two loops of the divergence bench decide differently, from divergence.data.
source [file join [file dirname [info script]] .. scripts bits.tcl]

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
set avdd $env(SIGNOFF_VDD)
set table [bits::read_table [file join $folder divergence.data]]

# Rising clk edges at k us: dec_a is read there, dec_b half a period later.
set cycles [bits::divergence $table 1e-6 1e-6 20 $avdd]
puts "cycles = $cycles"
