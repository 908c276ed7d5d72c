set root   [pwd]
set folder [file normalize [expr {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne "" ? $env(SIGNOFF_DIR) : "build/flow"}]]
set work   [file join $folder work]
set design [file join $work results ihp-sg13g2 sequencer base]
set report [file join $work reports ihp-sg13g2 sequencer base]
set libs   [file join $env(FLOW_HOME) platforms ihp-sg13g2 lib]

proc fail {message} {
    puts stderr $message
    exit 1
}

proc slurp {path} {
    if {![file exists $path]} { fail "missing $path" }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# FLOW
# Every run starts from an empty work folder. Yosys's abc hangs under a long TMPDIR.
file delete -force $work
file mkdir $work
set env(TMPDIR) /tmp
set log [file join $folder flow.log]
set times [file join $folder flow.time]
set start [clock milliseconds]
set command [list /usr/bin/time -f "%e %U %S" -o $times make -f [file join $env(FLOW_HOME) Makefile] \
    DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work NUM_CORES=2 finish]
if {[catch {exec {*}$command >& $log}]} { fail "the flow failed, see $log" }
lassign [slurp $times] wall user system
puts [format "flow run: %.0f s wall, %.0f s CPU" $wall [expr {$user + $system}]]

# ROUTE VIOLATIONS
# The detailed router writes its final violations to this report, one 'violation type' entry each.
set violations [regexp -all -line {^\s*violation type:} [slurp [file join $report 5_route_drc.rpt]]]
set counts [regexp -all -inline -line {Number of violations = ([0-9]+)} [slurp [file join $work logs ihp-sg13g2 sequencer base 5_2_route.log]]]
if {$counts eq ""} { fail "no violation count in the route log" }
set logged [lindex $counts end]
if {$logged != $violations} { fail "the route log counts $logged violations and its report $violations" }

# STA
# One Liberty at a time on the routed netlist, with the flow's extracted parasitics and 5 % derates.
# The registers' clear arcs are timed too, since en's fall reaches the outputs through the synchroniser's clear.
foreach file {6_final.v 6_final.spef} {
    if {![file exists [file join $design $file]]} { fail "the flow wrote no $file" }
}
set setup {}
set hold {}
foreach {corner lib} {slow sg13g2_stdcell_slow_1p08V_125C.lib fast sg13g2_stdcell_fast_1p32V_m40C.lib} {
    set script [file join $folder sta_$corner.tcl]
    set channel [open $script w]
    puts $channel [join [list \
        "read_liberty [file join $libs $lib]" \
        "read_verilog [file join $design 6_final.v]" \
        "link_design sequencer" \
        "read_sdc [file join $root flow constraint.sdc]" \
        "set_propagated_clock \[all_clocks\]" \
        "read_spef [file join $design 6_final.spef]" \
        "set_timing_derate -early 0.95" \
        "set_timing_derate -late 1.05" \
        "set sta_recovery_removal_checks_enabled 1" \
        "set sta_preset_clear_arcs_enabled 1" \
        "check_setup -verbose" \
        "report_checks -path_delay max -format full_clock_expanded -digits 3" \
        "report_checks -path_delay min -format full_clock_expanded -digits 3" \
        "report_check_types -violators" \
        "puts \"worst setup \[sta::format_time \[sta::worst_slack_cmd max\] 4\]\"" \
        "puts \"worst hold \[sta::format_time \[sta::worst_slack_cmd min\] 4\]\"" \
        "exit"] "\n"]
    close $channel
    set sta_log [file join $folder sta_$corner.log]
    if {[catch {exec sta -no_init -no_splash -exit $script >& $sta_log}]} { fail "sta failed at $corner, see $sta_log" }
    set text [slurp $sta_log]
    if {[regexp -line {^(Error|\[ERROR).*} $text line]} { fail "sta at $corner: $line" }
    if {![regexp -line {^worst setup (\S+)$} $text -> corner_setup] || ![string is double -strict $corner_setup] ||
        ![regexp -line {^worst hold (\S+)$} $text -> corner_hold] || ![string is double -strict $corner_hold]} {
        fail "no worst slack in $sta_log"
    }
    puts [format "%s corner: setup slack %.3f ns, hold slack %.3f ns" $corner $corner_setup $corner_hold]
    lappend setup $corner_setup
    lappend hold $corner_hold
}

puts "route_violations = $violations"
puts [format "setup_slack_ns = %.3f" [tcl::mathfunc::min {*}$setup]]
puts [format "hold_slack_ns = %.3f" [tcl::mathfunc::min {*}$hold]]
