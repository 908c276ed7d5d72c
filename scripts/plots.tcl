proc gnuplot {script} {
    if {[auto_execok gnuplot] eq ""} { error "gnuplot is not installed" }
    set handle [open "|gnuplot 2>@1" w]
    puts $handle $script
    close $handle
}

proc require_table {path columns} {
    if {![file exists $path]} { error "no table $path" }
    set handle [open $path]
    gets $handle header
    close $handle
    set names [regexp -all -inline {\S+} $header]
    set indices {}
    foreach column $columns {
        set index [lsearch -exact -nocase $names $column]
        if {$index < 0} { error "$path has no column $column" }
        lappend indices [expr {$index + 1}]
    }
    return $indices
}

# WAKE-UP
# residues of both stages over the two enables, with valid and seed below
proc plot_wakeup {data png} {
    lassign [require_table $data {time res_a res_b v(valid) v(seed)}] t a b valid seed
    gnuplot "
        set terminal pngcairo size 900,560 font 'sans,10'
        set output '$png'
        set multiplot layout 2,1
        set lmargin 10
        set xrange \[0:81\]
        set grid
        set ylabel 'residue (V)'
        set format x ''
        set key top right horizontal
        plot '$data' every ::1 using (\$$t*1e6):$a with lines lw 1 title 'stage A', \
             '' every ::1 using (\$$t*1e6):$b with lines lw 1 title 'stage B'
        set format x '%g'
        set xlabel 'time (us)'
        set ylabel 'logic (V)'
        set yrange \[-0.1:1.4\]
        plot '$data' every ::1 using (\$$t*1e6):$valid with lines lw 1.5 title 'valid', \
             '' every ::1 using (\$$t*1e6):$seed with lines lw 1 title 'seed'
        unset multiplot
    "
}

# RESIDUE TRANSFER
# transistor residue and model residue against the input, and their difference
proc plot_transfer {data png} {
    lassign [require_table $data {x y_transistor y_model decision}] x transistor model decision
    gnuplot "
        set terminal pngcairo size 900,560 font 'sans,10'
        set output '$png'
        set multiplot layout 2,1
        set lmargin 10
        set grid
        set format x ''
        set ylabel 'residue (V)'
        set key top left
        plot '$data' every ::1 using $x:$transistor with points pt 7 ps 0.8 title 'extracted stage', \
             '' every ::1 using $x:(\$$decision == 0 ? \$$model : 1/0) with lines lw 1 lc 2 title 'model', \
             '' every ::1 using $x:(\$$decision == 1 ? \$$model : 1/0) with lines lw 1 lc 2 notitle
        set format x '%g'
        set xlabel 'input residue (V)'
        set ylabel 'model - stage (mV)'
        plot '$data' every ::1 using $x:((\$$model - \$$transistor) * 1e3) with linespoints pt 7 ps 0.6 notitle
        unset multiplot
    "
}

lassign $argv kind data png
switch -- $kind {
    wakeup   { plot_wakeup $data $png }
    transfer { plot_transfer $data $png }
    default  { puts stderr "usage: tclsh scripts/plots.tcl wakeup|transfer DATA PNG"; exit 2 }
}
