set folder [expr {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne "" ? $env(SIGNOFF_DIR) : "build/sequencer"}]
file mkdir $folder

# bench, sources, figure
set benches {
    sequencer_tb {rtl/sequencer.sv model/map_model.sv benches/sequencer/sequencer_tb.sv} failures
    reset_tb     {rtl/sequencer.sv benches/sequencer/reset_tb.sv}                        unknown_outputs
}

proc fail {message} {
    puts stderr $message
    exit 1
}

# Runs a command with its output in a log, and fails on a non-zero exit
proc run {log command} {
    if {[catch {exec {*}$command >& $log} result options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            fail "[lindex $command 0] exited with [lindex $code 2], see $log"
        }
        fail "[lindex $command 0] failed: $result"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    return $text
}

set figures {}
foreach {bench sources figure} $benches {
    set image [file join $folder $bench.vvp]
    file delete $image
    run [file join $folder $bench.compile.log] [list iverilog -g2012 -o $image {*}$sources]
    set text [run [file join $folder $bench.log] [list vvp -n $image]]

    # DIAGNOSTICS
    # Failed checks go to the output as they are, since none of them has the form of a figure.
    set value ""
    foreach line [split $text "\n"] {
        if {[regexp "^$figure = (\[0-9\]+)\$" $line -> number]} {
            set value $number
        } elseif {[regexp {^FAIL |unknown \(|incomplete} $line]} {
            puts "$bench: $line"
        }
    }
    if {$value eq ""} { fail "$bench printed no $figure line, see [file join $folder $bench.log]" }
    lappend figures "$figure = $value"
}

puts [join $figures "\n"]
