#!/usr/bin/env tclsh
# Wiring capacitance of chosen nets in an extracted netlist, couplings counted whole

namespace eval wirecap {}

# value of a SPICE number with an optional scale suffix, in farads
proc wirecap::value {word} {
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumak])?f?$} $word -> number suffix]} {
        error "garbled capacitance '$word'"
    }
    set scale [dict create "" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 a 1e-18 k 1e3 meg 1e6]
    expr {$number * [dict get $scale [string tolower $suffix]]}
}

# dict of net to total capacitance (F); ground nodes get none
proc wirecap::totals {path} {
    if {![file readable $path]} { error "no netlist $path" }
    set f [open $path]; set text [read $f]; close $f
    set totals [dict create]
    set count 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] < 4 || ![string match -nocase c* [lindex $words 0]]} continue
        lassign $words name a b word
        set c [value $word]
        incr count
        foreach net [list $a $b] {
            if {$net in {0 gnd GND}} continue
            set old [expr {[dict exists $totals $net] ? [dict get $totals $net] : 0.0}]
            dict set totals $net [expr {$old + $c}]
        }
    }
    if {$count == 0} { error "no capacitors in $path" }
    return $totals
}

# list of {net fF} for the nets asked for, then {sum fF}; a net without a capacitor fails, so that a renamed net
# can't pass as 0 fF
proc wirecap::report {path nets} {
    set totals [totals $path]
    set out {}
    set sum 0.0
    foreach net $nets {
        if {![dict exists $totals $net]} { error "net $net has no capacitor in $path" }
        set ff [expr {1e15 * [dict get $totals $net]}]
        lappend out [list $net $ff]
        set sum [expr {$sum + $ff}]
    }
    lappend out [list sum $sum]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2} {
        puts stderr "usage: tclsh meas/wirecap.tcl NETLIST NET ..."
        exit 1
    }
    if {[catch {wirecap::report [lindex $argv 0] [lrange $argv 1 end]} rows]} {
        puts stderr "wirecap: $rows"
        exit 1
    }
    foreach row $rows { puts [format "%s %.2f" {*}$row] }
}
