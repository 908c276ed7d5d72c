package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
source [file join $root benches coupling.tcl]

# The cases hold three pairs only.
set coupling::pairs {sump sumn outp outn xcmp_o1 xcmp_o2}
set coupling::swapped {}

proc near {a b tolerance} { expr {abs($a - $b) <= $tolerance} }

proc ratio_of {rows pair net} {
    foreach row $rows {
        if {[lindex $row 1] eq $pair && [lindex $row 2] eq $net} { return [lindex $row 0] }
    }
    error "no row for $pair against $net"
}

# READING
test read-suffix {a value with a unit suffix, either case, is in farads} -body {
    set caps [coupling::read [file join $cases coupling_balanced.spice]]
    list [near [coupling::between $caps sump amp] 5e-15 1e-21] [near [coupling::between $caps strb xcmp_o2] 1.8e-15 1e-21]
} -result {1 1}

test read-continuation {a value on a continuation line is read} -body {
    set caps [coupling::read [file join $cases coupling_unbalanced.spice]]
    near [coupling::between $caps avss xcmp_o2] 6.37e-15 1e-21
} -result 1

test read-missing {a missing netlist fails} -body {
    coupling::read /nonexistent/stage.spice
} -returnCodes error -match glob -result {no netlist*}

test read-garbled {a value that is not a number fails} -body {
    coupling::read [file join $cases coupling_garbled.spice]
} -returnCodes error -match glob -result {*is not a number}

test read-empty {a netlist without capacitors fails} -body {
    coupling::read [makeFile "* nothing\n.subckt stage a b\n.ends" empty.spice]
} -returnCodes error -match glob -result {no capacitors*}

# MIRROR
test mirror-pair {a listed net maps to its partner and back} -body {
    list [coupling::mirror outp] [coupling::mirror outn] [coupling::mirror amp]
} -result {outn outp amp}

# IMBALANCE
test balanced {halves that mirror exactly give no imbalance} -body {
    set caps [coupling::read [file join $cases coupling_balanced.spice]]
    list [lindex [coupling::imbalances $caps] 0 0] [coupling::latch_sum $caps]
} -result {0.0 0.0}

# sump has 2 fF to outn and sumn 1 fF to outp, its mirror: 1 fF against the 0.1 fF floor. Taking outn as its
# own mirror would read 2 fF, twice the ratio.
test worst-mirrored {the worst imbalance compares each net with its partner's mirror} -body {
    set rows [coupling::imbalances [coupling::read [file join $cases coupling_unbalanced.spice]]]
    lassign [lindex $rows 0] ratio pair net
    list [near $ratio 10.0 1e-6] $pair $net
} -result {1 sump/sumn outn}

test worst-both-orders {the pair read the other way round gives the same worst} -body {
    set coupling::pairs {sumn sump outn outp xcmp_o2 xcmp_o1}
    set rows [coupling::imbalances [coupling::read [file join $cases coupling_unbalanced.spice]]]
    lassign [lindex $rows 0] ratio pair net
    list [near $ratio 10.0 1e-6] $pair $net
} -cleanup {
    set coupling::pairs {sump sumn outp outn xcmp_o1 xcmp_o2}
} -result {1 sumn/sump outp}

# 4 against 4.15 fF: 0.15 fF over the 0.1 fF floor, since 2 % of 4.15 fF is less.
test floor {a small imbalance is judged against 0.1 fF} -body {
    set rows [coupling::imbalances [coupling::read [file join $cases coupling_unbalanced.spice]]]
    near [ratio_of $rows sump/sumn amp] 1.5 1e-6
} -result 1

# 10 against 10.1 fF: 0.1 fF over 2 % of 10.1 fF.
test share {a large capacitance is judged against 2 % of it} -body {
    set rows [coupling::imbalances [coupling::read [file join $cases coupling_unbalanced.spice]]]
    near [ratio_of $rows outp/outn avss] [expr {0.1 / 0.202}] 1e-6
} -result 1

# 0.05 fF to strb and 0.03 fF to avss, the second on the other node
test latch-sum {the latch imbalance adds the magnitudes over every net} -body {
    near [coupling::latch_sum [coupling::read [file join $cases coupling_unbalanced.spice]]] 0.08e-15 1e-21
} -result 1

test missing-pair {a pair that the netlist lacks fails} -body {
    set coupling::pairs {sump sumn xota_xp xota_xn}
    coupling::imbalances [coupling::read [file join $cases coupling_balanced.spice]]
} -cleanup {
    set coupling::pairs {sump sumn outp outn xcmp_o1 xcmp_o2}
} -returnCodes error -match glob -result {pair xota_xp/xota_xn is not in the netlist}

# COMMAND
test command-missing-pair {run on a netlist without the stage's pairs, the bench fails} -body {
    exec tclsh [file join $root benches coupling.tcl] [file join $cases coupling_balanced.spice]
} -returnCodes error -match glob -result {*is not in the netlist*}

cleanupTests
