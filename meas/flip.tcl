#!/usr/bin/env tclsh
# Write trip of the write_margin bench, from its flip.txt

source [file join [file dirname [file normalize [info script]]] wrdata.tcl]

namespace eval flip {}

# {head rows} of write_margin's flip.txt: the falling bitline v(bl), the driver's bitline v(dwbl) held low against a
# full-strength cell, and the cells' stored nodes, each starting high
proc flip::parse {path} {
    lassign [wrdata::table $path {time v(bl) v(vdd) v(dwbl)}] head rows
    if {[llength $head] < 5} { error "the file has no stored-node column" }
    return [list $head $rows]
}

# The bitline voltage where the node in column col first falls through half the supply, by linear interpolation.
proc flip::point {head rows col} {
    set ibl [lsearch -exact $head v(bl)]
    set ivdd [lsearch -exact $head v(vdd)]
    set name [lindex $head $col]
    set first [lindex $rows 0]
    if {[lindex $first $col] < 0.9 * [lindex $first $ivdd]} { error "$name does not start on its stored value" }
    set prev $first
    foreach r [lrange $rows 1 end] {
        set h [expr {0.5 * [lindex $r $ivdd]}]
        set v0 [lindex $prev $col]; set v1 [lindex $r $col]
        if {$v0 >= $h && $v1 < $h} {
            set k [expr {($v0 - $h) / ($v0 - $v1)}]
            return [expr {[lindex $prev $ibl] + $k * ([lindex $r $ibl] - [lindex $prev $ibl])}]
        }
        set prev $r
    }
    error "$name never falls through half the supply"
}

# dict wtp_v wtp_rel drive_low_v wtp_margin_rel: the least flip point, and its margin over the driver's low level
proc flip::trip {parsed} {
    lassign $parsed head rows
    set ibl [lsearch -exact $head v(bl)]
    set ivdd [lsearch -exact $head v(vdd)]
    set vsup [lindex $rows 0 $ivdd]
    if {$vsup <= 0} { error "the supply is $vsup V" }
    if {[lindex $rows end $ibl] >= [lindex $rows 0 $ibl]} { error "the bitline does not fall" }
    set least ""
    for {set c 0} {$c < [llength $head]} {incr c} {
        if {[lindex $head $c] in {time v(bl) v(vdd) v(dwbl)}} continue
        set p [point $head $rows $c]
        if {$least eq "" || $p < $least} { set least $p }
    }
    set drive [lindex $rows 0 [lsearch -exact $head v(dwbl)]]
    return [dict create wtp_v $least wtp_rel [expr {$least / $vsup}] drive_low_v $drive \
        wtp_margin_rel [expr {($least - $drive) / $vsup}]]
}

if {[info exists argv0] && [file tail $argv0] eq "flip.tcl"} {
    if {[llength $argv] != 1} { puts stderr "usage: flip.tcl FILE"; exit 2 }
    if {[catch {flip::trip [flip::parse [lindex $argv 0]]} result]} {
        puts stderr "flip: $result"; exit 1
    }
    dict for {k v} $result { puts "$k = [format %.5g $v]" }
}
