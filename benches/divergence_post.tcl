# Cycles until the two loops of the divergence bench decide differently, from divergence.data.
source [file join [file dirname [info script]] .. scripts bits.tcl]

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
set avdd $env(SIGNOFF_VDD)
set table [bits::read_table [file join $folder divergence.data]]

# Counted from the seed cycle: rising clk edges at 7.25 us + k us read dec_a, falling edges dec_b.
set seeded 7.25e-6
set cycles [bits::divergence $table $seeded 1e-6 16 $avdd]
set apart [bits::residue_divergence $table $seeded 1e-6 16 0.010]

# residue_cycles, the cycle in which the residues first lie 10 mV apart, shows where the 1 mV went
puts "residue_cycles = $apart"
puts "cycles = $cycles"
