source [file join [file dirname [info script]] .. .. scripts bits.tcl]
source [file join [file dirname [info script]] .. .. scripts stage.tcl]

set root [pwd]
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_TEMP} {
    if {![info exists env($name)]} {
        puts stderr "$name is not set"
        exit 1
    }
}
set folder $env(SIGNOFF_DIR)
set avdd $env(SIGNOFF_VDD)
set vr [expr {$avdd / 2.0}]
set kelvin [expr {$env(SIGNOFF_TEMP) + 273.15}]
set boltzmann 1.380649e-23

set first_edge 0.25e-6
set period 1e-6
set swing_tolerance 2e-3      ;# as the stage bench: a point off its line by more is saturated
set guard 20e-3               ;# least distance of a compared input from the threshold
set bit_count [expr {1 << 20}]
set noise_seed 1

# INPUTS
# Cycles 0 to 7 search the threshold. The fit and compared inputs, in units of Vr, then run as one rising
# sweep so that both sets see the same history, and two inputs at 1.6 Vr saturate the outputs.
set fit_inputs {-0.97 -0.81 -0.63 -0.45 -0.27 -0.09 0.09 0.27 0.45 0.63 0.81 0.97}
set compare_inputs {}
for {set i 0} {$i < 21} {incr i} { lappend compare_inputs [format %.3f [expr {-0.945 + 0.09 * $i}]] }
set saturating_inputs {1.6 -1.6}
set search_cycles 8

set plan {}
foreach value $fit_inputs { lappend plan [list $value fit] }
foreach value $compare_inputs { lappend plan [list $value compare] }
set plan [lsort -real -index 0 $plan]
foreach value $saturating_inputs { lappend plan [list $value saturate] }
set cycles [expr {$search_cycles + [llength $plan]}]
set stop [expr {$first_edge + $cycles * $period}]

# RUNS
set missing {}
set cpu [dict create]

proc fail {message} {
    lappend ::missing $message
    puts stderr "model: $message"
}

proc finish {} {
    foreach {step seconds} $::cpu { lappend parts "$step [format %.0f $seconds] s" }
    if {[info exists parts]} { puts "note: CPU time [join $parts {, }]" }
    exit [expr {[llength $::missing] > 0}]
}

# Runs a command in the run folder with its output in log, and adds its CPU time under step.
proc run {step log args} {
    set times [file join $::folder $step.time]
    file delete $times
    set status [catch {
        exec /usr/bin/time -f "%U %S" -o $times {*}$args > [file join $::folder $log] 2>@1
    } message]
    if {[file exists $times]} {
        set handle [open $times]
        set fields [regexp -all -inline {[0-9.]+} [lindex [split [string trim [read $handle]] "\n"] end]]
        close $handle
        if {[llength $fields] == 2} {
            set before [expr {[dict exists $::cpu $step] ? [dict get $::cpu $step] : 0.0}]
            dict set ::cpu $step [expr {$before + [lindex $fields 0] + [lindex $fields 1]}]
        }
    }
    if {$status} { error "$step failed, see $log" }
}

proc fill {template substitutions target} {
    set handle [open $template]
    set text [read $handle]
    close $handle
    set handle [open $target w]
    puts -nonewline $handle [string map $substitutions $text]
    close $handle
}

proc pwl_lines {pairs} {
    set lines {}
    for {set i 0} {$i < [llength $pairs]} {incr i 16} {
        lappend lines "+ [join [lrange $pairs $i [expr {$i + 15}]]]"
    }
    return [join $lines "\n"]
}

proc read_figures {path} {
    set figures [dict create]
    set handle [open $path]
    foreach line [split [read $handle] "\n"] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value] && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    close $handle
    return $figures
}

# ngspice can exit with 0 after an analysis that stopped, so its log is read as well.
proc check_spice {log} {
    set handle [open [file join $::folder $log]]
    set lines [split [read $handle] "\n"]
    close $handle
    foreach line $lines {
        if {[string match OSDI* $line]} continue
        if {[regexp -nocase {timestep too small|aborted|\merror\M|no simulations run} $line]} {
            error "ngspice: [string trim $line] (see $log)"
        }
    }
}

# STAGE TRANSIENT
set inputs [list 0 0]
set previous 0
set j $search_cycles
foreach entry $plan {
    set change [expr {$first_edge + ($j - 1) * $period + 0.705e-6}]
    lappend inputs [format %.6gu [expr {($change - 5e-9) * 1e6}]] $previous
    lappend inputs [format %.6gu [expr {$change * 1e6}]] [lindex $entry 0]
    set previous [lindex $entry 0]
    incr j
}

set limit {}
set level 0
for {set edge 0} {$edge < 2 * $cycles} {incr edge} {
    set start [expr {$first_edge + $edge * $period / 2.0}]
    set offsets {}
    for {set k 0} {$k <= 44} {incr k} { lappend offsets [expr {$k * 0.5e-9}] }
    for {set k 55} {$k <= 80} {incr k} { lappend offsets [expr {$k * 1e-9}] }
    foreach offset $offsets {
        lappend limit [format %.4fn [expr {($start + $offset) * 1e9}]] [expr {$level ? "1m" : "0"}]
        set level [expr {!$level}]
    }
}

file delete [file join $folder stage.data] [file join $folder transfer.data] [file join $folder threshold_search.vvp]
file link -symbolic [file join $folder threshold_search.vvp] [file join $root build rtl threshold_search.vvp]
fill [file join $root benches model transfer.sp] [list \
    @HEADER@ $env(SIGNOFF_HEADER) @NETLIST@ $env(SIGNOFF_NETLIST) @ROOT@ $root \
    @INPUTS@ [pwl_lines $inputs] @LIMIT@ [pwl_lines $limit] @STOP@ [format %.6gu [expr {$stop * 1e6}]]] \
    [file join $folder transfer.sp]

cd $folder
if {[catch {
    run transient transfer.log ngspice -b transfer.sp
    check_spice transfer.log
    set table [bits::read_table stage.data]
    set times [bits::column $table time]
    if {[lindex $times end] < $stop - 10e-9} { error "stage.data ends at [lindex $times end] s, before $stop s" }
} message]} {
    fail "stage transient: $message"
    finish
}

# CYCLES
# x is read 10 ns before the sample phase ends, y 10 ns before the amplify phase ends and the decision
# 100 ns into the amplify phase, as in the stage bench.
set samples [dict create]
for {set j 0} {$j < $cycles} {incr j} {
    set t [expr {$first_edge + $j * $period}]
    set x [bits::at $table x [expr {$t + $period / 2.0 - 10e-9}]]
    set y [bits::at $table y [expr {$t + $period - 10e-9}]]
    set level [bits::at $table v(dec) [expr {$t + 0.6 * $period}]]
    set group [expr {$j < $search_cycles ? "search" : [lindex $plan [expr {$j - $search_cycles}] 1]}]
    if {$group ne "search" && $level > 0.1 * $avdd && $level < 0.9 * $avdd} {
        fail "the decision of cycle $j is not resolved ([format %.3f $level] V)"
        finish
    }
    foreach name {xs ys ds} value [list $x $y [expr {$level > $avdd / 2.0}]] {
        dict lappend samples $group.$name $value
    }
}
foreach group {search fit compare saturate} {
    foreach name {xs ys ds} { set ${group}_$name [dict get $samples $group.$name] }
}

# FIT
if {[catch {
    set fit [stage::fit $fit_xs $fit_ys $fit_ds]
    set slope [dict get $fit slope]
    set step [expr {([dict get $fit intercept0] - [dict get $fit intercept1]) / 2.0}]
    set offset [expr {([dict get $fit intercept0] + [dict get $fit intercept1]) / 2.0}]
    lassign [stage::threshold $search_xs $search_ds] threshold band
} message]} {
    fail "fit: $message"
    finish
}

# SWING
# The saturated outputs are the model's clip levels. An output that still lies on its line gives only
# a bound, which is noted.
set swing [dict create]
foreach x $saturate_xs y $saturate_ys d $saturate_ds {
    set line [expr {$slope * $x + [dict get $fit intercept$d]}]
    set name [expr {$y > 0 ? "SWING_HIGH" : "SWING_LOW"}]
    if {abs($y - $line) <= $swing_tolerance} {
        puts "note: the output at [format %.3f $x] V lies on its line, so $name is only a bound"
    }
    dict set swing $name $y
}
if {[dict size $swing] != 2} {
    fail "the saturating inputs did not give one positive and one negative output"
    finish
}

foreach x $compare_xs {
    if {abs($x - $threshold) < $guard} {
        fail "compared input [format %.4f $x] V lies within [expr {$guard * 1e3}] mV of the threshold"
        finish
    }
}

# NOISE ESTIMATE
# Sampled charge noise kT*C_node on each summing node, referred to the input through the capacitors
# that sample it (Cf, Cs1, Cs2), in quadrature with the OTA's output noise in the amplify network,
# which the next stage samples as it is. The OTA noise is integrated from 1 kHz to 1 GHz: slower noise
# moves the residue offset over a thousand cycles and more, which the model's fixed offset stands for.
proc summing_node {netlist node unit} {
    set handle [open $netlist]
    set text [read $handle]
    close $handle
    set units [dict create input 0 other 0]
    set wiring 0.0
    set inside 0
    foreach line [split $text "\n"] {
        set fields [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $fields 0] .subckt]} { set inside [expr {[lindex $fields 1] eq "stage"}] }
        if {[string equal -nocase [lindex $fields 0] .ends]} { set inside 0 }
        if {!$inside} continue
        if {[lindex $fields 3] eq "cap_cmim" && $node in [lrange $fields 1 2]} {
            if {[lsearch -inline -glob $fields w=*] ne "w=2.6u" || [lsearch -inline -glob $fields l=*] ne "l=2.6u"} {
                error "capacitor [lindex $fields 0] on $node is not a unit"
            }
            set other [lindex [lsearch -all -inline -not -exact [lrange $fields 1 2] $node] 0]
            dict incr units [expr {[regexp {^xmdac_c(f|s1|s2)[pn]$} $other] ? "input" : "other"}]
        } elseif {[string match -nocase c* [lindex $fields 0]] && $node in [lrange $fields 1 2] && [llength $fields] == 4} {
            set wiring [expr {$wiring + [lindex $fields 3]}]
        }
    }
    if {[dict get $units input] == 0} { error "no sampling capacitor found on $node" }
    return [dict create input [expr {[dict get $units input] * $unit}] \
        node [expr {([dict get $units input] + [dict get $units other]) * $unit + $wiring}] \
        units [dict get $units input] wiring $wiring]
}

fill [file join $root benches model noise.sp] [list @HEADER@ $env(SIGNOFF_HEADER) @ROOT@ $root] \
    [file join $folder noise.sp]
if {[catch {
    run noise noise.log ngspice -b noise.sp
    check_spice noise.log
    set spice [read_figures noise.log]
    foreach name {unit_cap_f ota_input_cap_f ota_output_noise_v} {
        if {![dict exists $spice $name]} { error "noise.log has no $name" }
    }
    set unit [dict get $spice unit_cap_f]
    set sides {}
    foreach node {sump sumn} { lappend sides [summing_node $env(SIGNOFF_NETLIST) $node $unit] }
    set c_input 0.0
    set c_node 0.0
    foreach side $sides {
        set c_input [expr {$c_input + [dict get $side input] / 2.0}]
        set c_node [expr {$c_node + ([dict get $side node] + [dict get $spice ota_input_cap_f]) / 2.0}]
    }
    set ktc [expr {sqrt(2.0 * $boltzmann * $kelvin * $c_node) / $c_input}]
    set ota [dict get $spice ota_output_noise_v]
    set noise [expr {hypot($ktc, $ota)}]
} message]} {
    fail "noise estimate: $message"
    finish
}

# PARAMETERS
# The seed step follows from the capacitors (2*Cseed/Cf*avdd); it only places the loop's first residue.
set parameters [dict create \
    SLOPE $slope STEP $step OFFSET $offset THRESHOLD $threshold \
    SWING_HIGH [dict get $swing SWING_HIGH] SWING_LOW [dict get $swing SWING_LOW] \
    SEED_STEP [expr {2.0 * $avdd / 13.0}] NOISE $noise NOISE_SEED $noise_seed]
set handle [open [file join $folder model.params] w]
puts $handle "# NOISE is an estimate from .noise and the extracted capacitances"
dict for {name value} $parameters { puts $handle "$name = $value" }
close $handle

puts "slope = [format %.5f $slope]"
puts "step_mv = [format %.3f [expr {$step * 1e3}]]"
puts "offset_mv = [format %.3f [expr {$offset * 1e3}]]"
puts "threshold_mv = [format %.3f [expr {$threshold * 1e3}]]"
puts "threshold_band_mv = [format %.3f [expr {$band * 1e3}]]"
puts "swing_high_mv = [format %.2f [expr {[dict get $swing SWING_HIGH] * 1e3}]]"
puts "swing_low_mv = [format %.2f [expr {[dict get $swing SWING_LOW] * 1e3}]]"
puts "note: the noise figures are estimates from .noise and the extracted capacitances; transients are noiseless"
puts "noise_uv = [format %.1f [expr {$noise * 1e6}]]"
puts "noise_ktc_uv = [format %.1f [expr {$ktc * 1e6}]]"
puts "noise_ota_uv = [format %.1f [expr {$ota * 1e6}]]"
puts "sampling_cap_ff = [format %.1f [expr {$c_input * 1e15}]]"
puts "summing_node_cap_ff = [format %.1f [expr {$c_node * 1e15}]]"

proc overrides {flag top parameters names} {
    set arguments {}
    foreach name $names { lappend arguments "$flag$top$name=[dict get $parameters $name]" }
    return $arguments
}

# RESIDUE COMPARISON
# The model's residue comes from map_stage itself, with the transistor decisions and no noise.
set handle [open [file join $folder compare.in] w]
foreach x $compare_xs d $compare_ds { puts $handle "$x $d" }
close $handle
if {[catch {
    run residue residue_build.log iverilog -g2012 -o residue.vvp \
        {*}[overrides -P residue_tb. $parameters {SLOPE STEP OFFSET THRESHOLD SWING_HIGH SWING_LOW}] \
        [file join $root model map_model.sv] [file join $root model residue_tb.sv]
    run residue residue.log vvp -n residue.vvp +inputs=compare.in
    set rows {}
    set handle [open residue.log]
    foreach line [split [read $handle] "\n"] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 4 && [string is double -strict [lindex $fields 2]]} { lappend rows $fields }
    }
    close $handle
    if {[llength $rows] != [llength $compare_xs]} {
        error "residue.log holds [llength $rows] residues for [llength $compare_xs] inputs"
    }
    set worst 0.0
    set mismatches 0
    set table {}
    foreach row $rows y $compare_ys {
        lassign $row x d model own
        set worst [expr {max($worst, abs($model - $y))}]
        if {$own != $d} { incr mismatches }
        lappend table [list $x $y $model $d]
    }
    set handle [open [file join $folder transfer.data] w]
    puts $handle "x y_transistor y_model decision"
    foreach row [lsort -real -index 0 $table] { puts $handle [join $row] }
    close $handle
} message]} {
    fail "residue comparison: $message"
} else {
    puts "residue_error_mv = [format %.3f [expr {$worst * 1e3}]]"
    puts "decision_mismatches = $mismatches"
}

# BITS
set build [file join $folder bits_obj]
file delete -force $build [file join $folder bits.bin]
if {[catch {
    run bits bits_build.log verilator --binary --timing -j 1 --Mdir $build --top-module bits_tb \
        {*}[overrides -G "" $parameters {SLOPE STEP OFFSET THRESHOLD SWING_HIGH SWING_LOW SEED_STEP NOISE NOISE_SEED}] \
        -GBITS=$bit_count \
        [file join $root rtl sequencer.sv] [file join $root model map_model.sv] [file join $root model bits_tb.sv]
    run bits bits.log [file join $build Vbits_tb] +bits=[file join $folder bits.bin]
    set model_run [read_figures bits.log]
    if {![dict exists $model_run bits] || [dict get $model_run bits] != $bit_count} { error "bits.log does not report $bit_count bits" }
    run measurement bitstats.log python3 [file join $root scripts bitstats.py] --packed [file join $folder bits.bin]
    set measured [read_figures bitstats.log]
    foreach name {bits bias_pct h8_per_bit} {
        if {![dict exists $measured $name]} { error "bitstats.log has no $name" }
    }
    if {[dict get $measured bits] != $bit_count} { error "bitstats read [dict get $measured bits] bits" }
} message]} {
    fail "bits: $message"
} else {
    puts "bias_pct = [dict get $measured bias_pct]"
    puts "h8_per_bit = [dict get $measured h8_per_bit]"
    puts "reseeds = [dict get $model_run reseeds]"
}

finish
