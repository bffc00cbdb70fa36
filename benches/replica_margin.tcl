#!/usr/bin/env tclsh
# The model's replica margin: rdone against a 4-sigma weak cell's trip, from unit_replica's run

# Only the block run, so that a fault aimed here reruns nothing larger
source [file join [file dirname [file normalize [info script]]] model.tcl]

namespace eval margin {
    # sigma(Iread)/Iread that the replica rule takes in each mode (the Monte Carlo's 1.9 % at tt, 1.3 V, with room
    # for the slow corners), as unit_replica's rule figures do
    variable s {fast 0.03 low 0.035}
}

# Every "name = number" line that unit_replica echoes, as a dict. A missing or unreadable log, one without any such
# line, or such a line whose value is no number fails.
proc margin::figures {log} {
    if {![file readable $log]} { error "no log $log" }
    set f [open $log]
    set text [read $f]
    close $f
    set out [dict create]
    foreach line [split $text \n] {
        if {![regexp {^(\w+) = (\S+)$} [string trim $line] -> name value]} { continue }
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "garbled figure in [file tail $log]: '[string trim $line]'"
        }
        dict set out $name $value
    }
    if {[dict size $out] == 0} { error "[file tail $log] holds no figures" }
    return $out
}

# rdone, the 4-sigma cell's trip and the margin between them (ns) in each mode, from unit_replica's figures.
proc margin::margins {got} {
    variable s
    set out [dict create]
    foreach mode {fast low} {
        foreach name [list t_rdone_${mode}_ns t_col_trip_${mode}_ns] {
            if {![dict exists $got $name]} { error "unit_replica printed no $name" }
        }
        # the weak cell's current is 4 s below the nominal cell's, so its bitline takes 1 / (1 - 4 s) as long
        set weak [expr {[dict get $got t_col_trip_${mode}_ns] / (1 - 4 * [dict get $s $mode])}]
        set rdone [dict get $got t_rdone_${mode}_ns]
        dict set out t_rdone_${mode}_ns $rdone
        dict set out t_weak_trip_${mode}_ns $weak
        dict set out margin_${mode}_ns [expr {$rdone - $weak}]
    }
    return $out
}

proc margin::main {} {
    global root
    set dir [model::env SIGNOFF_DIR]
    set deck [file join $dir unit_replica.sp]
    model::write_file $deck [model::rewrite [file join $root benches unit_replica.sp]]
    model::spice $deck
    dict for {name value} [margins [figures [file rootname $deck].log]] { puts [format "%s = %.6g" $name $value] }
}

if {[info exists argv0] && [file tail $argv0] eq "replica_margin.tcl"} {
    if {[catch margin::main message]} {
        puts stderr "replica_margin: $message"
        exit 1
    }
}
