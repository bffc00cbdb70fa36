#!/usr/bin/env tclsh
# Datasheet curves: a row's figure against supply from signoff's runs, kept as a CSV and plotted by gnuplot

namespace eval curves {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable config signoff/baum.toml

    # Each series: bench, row, corner, temperature, supply parameter, supply points, mode.
    # Every series sets its temperature with --at, because the access rows' own at (0 and 70 C) would otherwise run at
    # both temperatures, also at tt.
    variable curves {
        access {
            target curve-access
            output access_supply
            title "BAUM read access, clock pin to the last q, farthest word"
            xlabel "supply (V): vdd in FAST, vlow in LOW"
            ylabel "read access (ns)"
            xrange {1.2 2.03}
            series {
                {access_fast access_fast tt 27 vdd {1.62 1.8 1.98} FAST}
                {access_fast access_fast ss 70 vdd {1.62 1.8 1.98} FAST}
                {access_low access_low tt 27 vlow {1.25 1.3 1.35} LOW}
                {access_low access_low ss 0 vlow {1.25 1.3 1.35} LOW}
            }
            limits {{1.62 1.98 5 "FAST limit, 5 ns"} {1.25 1.35 12 "LOW limit, 12 ns"}}
        }
        energy {
            target curve-energy
            output read_energy_supply
            title "BAUM read energy of a 16-bit word, sequencer excluded, LOW mode"
            xlabel "supply vlow (V)"
            ylabel "read energy (pJ)"
            xrange {1.23 1.37}
            series {
                {energy read_energy tt 27 vlow {1.25 1.3 1.35} LOW}
            }
            limits {{1.25 1.35 2 "limit, 2 pJ at 1.3 V"}}
        }
    }

    # A committed plot stays small.
    variable png_limit 60000
}

proc curves::spec {name} {
    variable curves
    if {![dict exists $curves $name]} { error "no curve $name (there are: [dict keys $curves])" }
    return [dict get $curves $name]
}

# Run folder
proc curves::folder {series} {
    lassign $series bench row corner
    return [file join build curves ${bench}_$corner]
}

proc curves::command {series} {
    variable config
    lassign $series bench row corner temp supply points
    return [list signoff sim $config $bench --corner $corner --at $supply=[join $points ,] --at temp=$temp]
}

# Records of one row in signoff's values.csv (row,where,value,unit,netlist), each a dict of corner, the where's
# key=value pairs, value and unit. A missing file, a wrong header, a garbled line or a value that is not a number is
# an error, and so is a row that has no record.
proc curves::values {path row} {
    if {![file readable $path]} { error "no values file $path" }
    set f [open $path]
    set lines [split [string trim [read $f]] \n]
    close $f
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "the file $path has no header row,where,value,unit,netlist (it starts: [lindex $lines 0])"
    }
    set out {}
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 5} { error "garbled line '$line' in $path" }
        lassign $fields name where value unit
        if {$name ne $row} { continue }
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "not a number '$value' in line '$line' of $path"
        }
        set words [regexp -all -inline {\S+} $where]
        set record [dict create corner [lindex $words 0] value $value unit $unit]
        foreach pair [lrange $words 1 end] {
            if {![regexp {^(\w+)=([-+0-9.eE]+)$} $pair -> key number]} {
                error "garbled condition '$pair' in line '$line' of $path"
            }
            dict set record $key $number
        }
        lappend out $record
    }
    if {[llength $out] == 0} { error "the file $path has no record of row $row" }
    return $out
}

# The series' points, in its supply order, as {supply value unit}. Every point must be there exactly once.
proc curves::points {series records} {
    lassign $series bench row corner temp supply points
    set out {}
    foreach v $points {
        set hits {}
        foreach r $records {
            if {[dict get $r corner] ne $corner} { continue }
            if {![dict exists $r temp] || ![dict exists $r $supply]} { continue }
            if {abs([dict get $r temp] - $temp) > 1e-6 || abs([dict get $r $supply] - $v) > 1e-6} { continue }
            lappend hits $r
        }
        if {[llength $hits] != 1} {
            error "row $row has [llength $hits] records at $corner, $temp C, $supply = $v V (wanted one)"
        }
        set r [lindex $hits 0]
        lappend out [list $v [dict get $r value] [dict get $r unit]]
    }
    return $out
}

# signoff sim exits non-zero when a row misses its limit, and that figure still belongs on the curve (the read energy
# is over its limit). Any other failure stops the curve, and a run that gave no figure fails later in points.
proc curves::missed {series log} {
    set row [lindex $series 1]
    set f [open $log]
    set text [read $f]
    close $f
    if {![regexp -line "^row $row, missed\\M" $text]} {
        error "[join [command $series]] failed, and not by a missed limit of row $row (see $log)"
    }
    puts "row $row misses its limit: plotted all the same"
}

# The run's date (UTC) from its values file
proc curves::date {path} {
    return [clock format [file mtime $path] -format %Y-%m-%d -gmt 1]
}

proc curves::csv {name table dates} {
    set c [spec $name]
    set source "the signoff runs of [join $dates {, }] (column and sequencer kit cells extracted, every other block schematic)"
    set lines [list "# Generated by meas/curves.tcl (make [dict get $c target]) from $source:"]
    foreach series [dict get $c series] { lappend lines "#   [command $series]" }
    lappend lines "mode,row,corner,temp_c,supply,supply_v,value,unit"
    foreach entry $table {
        lassign $entry series points
        lassign $series bench row corner temp supply values mode
        foreach p $points {
            lassign $p v value unit
            lappend lines [join [list $mode $row $corner $temp $supply $v $value $unit] ,]
        }
    }
    return "[join $lines \n]\n"
}

proc curves::label {series} {
    lassign $series bench row corner temp supply points mode
    return "$mode, $corner, $temp C"
}

proc curves::plot {name table dates png workdir} {
    variable png_limit
    variable config
    if {[auto_execok gnuplot] eq ""} { error "gnuplot is not installed (apt-get install -y gnuplot-nox)" }
    set c [spec $name]

    # data blocks
    set dat [file join $workdir $name.dat]
    set f [open $dat w]
    set plots {}
    set index 0
    foreach entry $table {
        lassign $entry series points
        puts $f "# [label $series]"
        foreach p $points { puts $f "[lindex $p 0] [lindex $p 1]" }
        puts $f "\n"
        lappend plots "'$dat' index $index using 1:2 with linespoints lw 2 pt 7 title '[label $series]'"
        incr index
    }
    close $f

    # script
    set top 0
    foreach entry $table { foreach p [lindex $entry 1] { set top [expr {max($top, [lindex $p 1])}] } }
    foreach limit [dict get $c limits] { set top [expr {max($top, [lindex $limit 2])}] }
    set gp [file join $workdir $name.gp]
    set f [open $gp w]
    puts $f "set terminal png size 720,560 font ',10' noenhanced"
    puts $f "set output '[file normalize $png]'"
    puts $f "set title '[dict get $c title]'"
    puts $f "set xlabel '[dict get $c xlabel]'"
    puts $f "set ylabel '[dict get $c ylabel]'"
    puts $f "set xrange \[[join [dict get $c xrange] :]\]"
    puts $f [format "set yrange \[0:%g\]" [expr {1.15 * $top}]]
    puts $f "set grid"
    puts $f "set key top right"
    puts $f [format "set bmargin %.1f" [expr {5 + 1.3 * (1 + [llength [dict get $c series]])}]]
    set n 1
    foreach limit [dict get $c limits] {
        lassign $limit x0 x1 y text
        puts $f "set arrow $n from $x0,$y to $x1,$y nohead lw 2 dt 2 lc rgb '#c00000'"
        puts $f "set label $n '$text' at $x0,$y offset 0,0.7 tc rgb '#c00000'"
        incr n
    }

    # run caption
    set run "make [dict get $c target], [join $dates {, }], column and sequencer kit cells extracted (capacitance), every other block schematic"
    set lines [list "Run: $run"]
    foreach series [dict get $c series] { lappend lines "  [join [command $series]]" }
    set y 0.015
    foreach line [lreverse $lines] {
        puts $f "set label $n '$line' at screen 0.01,$y font ',8'"
        set y [expr {$y + 0.028}]
        incr n
    }
    puts $f "plot [join $plots {, }]"
    close $f

    exec gnuplot $gp
    if {![file exists $png] || [file size $png] == 0} { error "gnuplot wrote no $png" }
    if {[file size $png] > $png_limit} {
        error "$png is [file size $png] bytes, over the $png_limit that a committed plot may take"
    }
}

proc curves::main {argv} {
    variable root
    set name [lindex $argv 0]
    set plot_only 0
    set jobs 2
    set rest [lrange $argv 1 end]
    while {[llength $rest]} {
        set rest [lassign $rest option]
        switch -- $option {
            --plot-only { set plot_only 1 }
            -j { set rest [lassign $rest jobs] }
            default { error "unknown option $option" }
        }
    }
    set c [spec $name]
    cd $root
    file mkdir build/curves doc/curves

    # runs
    if {!$plot_only} {
        foreach series [dict get $c series] {
            set dir [folder $series]
            puts "[join [command $series]] -j $jobs --out $dir"
            if {[catch {exec {*}[command $series] -j $jobs --out $dir > $dir.log 2>@1}]} { missed $series $dir.log }
        }
    }

    # points
    set table {}
    set dates {}
    foreach series [dict get $c series] {
        set path [file join [folder $series] spec values.csv]
        lappend table [list $series [points $series [values $path [lindex $series 1]]]]
        lappend dates [date $path]
    }
    set dates [lsort -unique $dates]

    set csvfile [file join doc curves [dict get $c output].csv]
    set f [open $csvfile w]
    puts -nonewline $f [csv $name $table $dates]
    close $f
    set png [file join doc [dict get $c output].png]
    plot $name $table $dates $png build/curves
    puts "$csvfile\n$png ([file size $png] bytes)"
}

if {[info exists argv0] && [file tail $argv0] eq "curves.tcl"} {
    if {[llength $argv] < 1} {
        puts stderr "usage: curves.tcl access|energy \[--plot-only\] \[-j CORES\]"
        exit 2
    }
    if {[catch {curves::main $argv} message]} {
        puts stderr "curves: $message"
        exit 1
    }
}
