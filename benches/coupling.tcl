# Coupling balance of the drawn stage's halves, read from the capacitors of its extracted netlist.
# Run by sign-off with the netlist in $SIGNOFF_NETLIST, or by hand: tclsh benches/coupling.tcl NETLIST

namespace eval coupling {
    # Each differential net and its partner in the other half, held to the allowance.
    variable pairs {
        sump sumn  outp outn  inp inn  dp dn  dec xcmp_decb
        xota_xp xota_xn  xota_zp xota_zn  xota_ap xota_an  xota_rp xota_rn  xota_qp xota_qn
        xcmp_o1 xcmp_o2  xcmp_x1 xcmp_x2  xcmp_o1b xcmp_o2b  xcmp_dp_s xcmp_dn_s  xcmp_dec_s xcmp_decb_s
        xmdac_cfp xmdac_cfn  xmdac_cs1p xmdac_cs1n  xmdac_cs2p xmdac_cs2n  xmdac_seedp xmdac_seedn
    }

    # Logic nets that swap with the halves but are not held themselves. The p side's Cs1 goes to avdd on
    # upb and to avss on down, the n side's to avdd on downb and to avss on up, and the seed units likewise
    # on their seed phases. The up and down gates differ (the seed forces up), so their inner nodes cannot
    # mirror exactly. Every other net is its own mirror.
    variable swapped {
        xmdac_up xmdac_down  xmdac_upb xmdac_downb  xmdac_up_pu xmdac_down_s1  xmdac_up_pd xmdac_down_s2
        xmdac_seed_smp xmdac_seed_amp  xmdac_seed_smpb xmdac_seed_ampb  xmdac_seed_s1 xmdac_seed_s2
    }
    variable latch {xcmp_o1 xcmp_o2}

    # ALLOWANCE
    variable floor 0.1e-15
    variable share 0.02

    proc value {word} {
        set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 a 1e-18}
        if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnuma]?)$} $word -> number suffix]} {
            error "capacitance '$word' is not a number"
        }
        if {![string is double -strict $number]} { error "capacitance '$word' is not a number" }
        set factor [expr {$suffix eq "" ? 1.0 : [dict get $scale [string tolower $suffix]]}]
        return [expr {$number * $factor}]
    }

    # Capacitance between every two nets, summed over the netlist's C elements, as a dict keyed by both
    # orders.
    proc read {path} {
        if {![file readable $path]} { error "no netlist at $path" }
        set handle [open $path]
        set lines {}
        foreach line [split [::read $handle] "\n"] {
            if {[string match "+*" $line] && [llength $lines]} {
                lset lines end "[lindex $lines end] [string range $line 1 end]"
            } else {
                lappend lines $line
            }
        }
        close $handle
        set caps [dict create]
        foreach line $lines {
            if {![string match -nocase "c*" [string trim $line]]} { continue }
            set words [regexp -all -inline {\S+} $line]
            if {[llength $words] < 4} { error "capacitor line '$line' has too few fields" }
            lassign $words name a b word
            if {$a eq $b} { continue }
            set c [value $word]
            dict set caps $a $b [expr {[dict exists $caps $a $b] ? [dict get $caps $a $b] + $c : $c}]
            dict set caps $b $a [dict get $caps $a $b]
        }
        if {[dict size $caps] == 0} { error "no capacitors in $path" }
        return $caps
    }

    proc mirror {net} {
        variable pairs
        variable swapped
        foreach {p n} [concat $pairs $swapped] {
            if {$net eq $p} { return $n }
            if {$net eq $n} { return $p }
        }
        return $net
    }

    proc between {caps a b} {
        expr {[dict exists $caps $a $b] ? [dict get $caps $a $b] : 0.0}
    }

    # Every net that either half of a pair couples to, as seen from the first net of the pair.
    proc neighbours {caps a b} {
        set nets {}
        if {[dict exists $caps $a]} { set nets [dict keys [dict get $caps $a]] }
        if {[dict exists $caps $b]} {
            foreach net [dict keys [dict get $caps $b]] { lappend nets [mirror $net] }
        }
        lsort -unique [lmap net $nets { if {$net eq $a || $net eq $b} continue; set net }]
    }

    # Imbalance of every pair to every net, as a share of its allowance (the larger of 0.1 fF and 2 %),
    # worst first: {ratio pair net first second} for each.
    proc imbalances {caps} {
        variable pairs
        variable floor
        variable share
        set rows {}
        foreach {a b} $pairs {
            if {![dict exists $caps $a] || ![dict exists $caps $b]} {
                error "pair $a/$b is not in the netlist"
            }
            foreach net [neighbours $caps $a $b] {
                set first [between $caps $a $net]
                set second [between $caps $b [mirror $net]]
                set allowed [expr {max($floor, $share * max($first, $second))}]
                lappend rows [list [expr {abs($first - $second) / $allowed}] "$a/$b" $net $first $second]
            }
        }
        lsort -real -decreasing -index 0 $rows
    }

    # Imbalance of the two latch nodes summed over every other net.
    proc latch_sum {caps} {
        variable latch
        lassign $latch a b
        if {![dict exists $caps $a] || ![dict exists $caps $b]} { error "latch nodes $a and $b are not in the netlist" }
        set sum 0.0
        foreach net [neighbours $caps $a $b] {
            set sum [expr {$sum + abs([between $caps $a $net] - [between $caps $b [mirror $net]])}]
        }
        return $sum
    }
}

# MAIN
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] > 0} {
        set path [lindex $argv 0]
    } elseif {[info exists env(SIGNOFF_NETLIST)]} {
        set path $env(SIGNOFF_NETLIST)
    } else {
        puts stderr "usage: tclsh benches/coupling.tcl NETLIST"
        exit 2
    }
    if {[catch {
        set caps [coupling::read $path]
        set rows [coupling::imbalances $caps]
        set latch [coupling::latch_sum $caps]
    } message]} {
        puts stderr "coupling: $message"
        exit 1
    }
    foreach row [lrange $rows 0 9] {
        lassign $row ratio pair net first second
        puts [format "note: %s against %s, %.3f and %.3f fF, %.2f of the allowance" \
            $pair $net [expr {$first * 1e15}] [expr {$second * 1e15}] $ratio]
    }
    puts [format "imbalance_ratio = %.3f" [expr {[llength $rows] ? [lindex $rows 0 0] : 0.0}]]
    puts [format "latch_imbalance_ff = %.4f" [expr {$latch * 1e15}]]
}
