#!/usr/bin/env tclsh
# Read-back check of a BAUM macro bench: samples the q pins at the end of every read of the schedule and compares them
# with the word that the schedule last wrote there. Prints bits_ok (bits read right) and bits_total, and q_still_rel
# where the schedule reads the word that q already holds.
#
#   tclsh meas/readback.tcl PATTERN PERIOD_NS FILE [BITS]
#
# FILE is the deck's `wrdata` output with wr_singlescale and wr_vecnames: a header "time v(vdd) v(q0) ... v(q15)", then
# one row of numbers a time point. BITS (1 to 16, default 16) counts only q0 to q(BITS-1), for a bench of fewer
# columns than the macro (the short bench's column is bit 0). The read in cycle c is sampled 0.2 ns before the next clock rise, at (c + 1.5) T -
# 0.2 ns (the clock rises at k T + T/2; meas/patterns.tcl gives the cycles). A bit is right only at a clean level:
# within 20 % of the supply v(vdd) of the rail that the written word asks for. A missing or garbled file, a missing
# column, or a sample time outside the run is an error (exit 1).

source [file join [file dirname [file normalize [info script]]] patterns.tcl]
source [file join [file dirname [file normalize [info script]]] wrdata.tcl]

namespace eval readback {
    variable before_edge 0.2e-9
}

# {columns rows}: the column names and the rows of numbers, in time order.
proc readback::parse {path {nbits 16}} {
    set want [list time v(vdd)]
    for {set b 0} {$b < $nbits} {incr b} { lappend want v(q$b) }
    return [wrdata::table $path $want]
}

# The value of column col at time t, by linear interpolation (binary search on time).
proc readback::at {rows col t} {
    set lo 0; set hi [expr {[llength $rows] - 1}]
    if {$t < [lindex $rows $lo 0] || $t > [lindex $rows $hi 0]} { error "sample time $t s lies outside the run" }
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex $rows $mid 0] <= $t} { set lo $mid } else { set hi $mid }
    }
    set t0 [lindex $rows $lo 0]; set t1 [lindex $rows $hi 0]
    set v0 [lindex $rows $lo $col]; set v1 [lindex $rows $hi $col]
    if {$t1 == $t0} { return $v1 }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# {bits_ok bits_total} for a schedule at period T (seconds) over parsed data.
proc readback::count {pattern period parsed {nbits 16}} {
    variable before_edge
    lassign $parsed head rows
    set vcol [lsearch -exact $head v(vdd)]
    set ok 0; set total 0
    foreach read [patterns::reads $pattern] {
        lassign $read cycle addr word
        set t [expr {($cycle + 1.5) * $period - $before_edge}]
        set vsup [at $rows $vcol $t]
        if {$vsup <= 0} { error "the supply is $vsup V at $t s" }
        for {set b 0} {$b < $nbits} {incr b} {
            set v [at $rows [lsearch -exact $head v(q$b)] $t]
            set rail [expr {(($word >> $b) & 1) ? $vsup : 0.0}]
            if {abs($v - $rail) <= 0.2 * $vsup} { incr ok }
            incr total
        }
    }
    return [list $ok $total]
}

# The largest move of any q bit, over the supply, while a read returns the word that q already holds (a read whose
# word equals the read before it): from that read's clock edge to its sample time. "" if the schedule has none.
proc readback::still {pattern period parsed {nbits 16}} {
    variable before_edge
    lassign $parsed head rows
    set vcol [lsearch -exact $head v(vdd)]
    set worst ""
    set previous ""
    foreach read [patterns::reads $pattern] {
        lassign $read cycle addr word
        if {$word ne $previous} {
            set previous $word
            continue
        }
        set from [expr {($cycle + 0.5) * $period}]
        set to [expr {($cycle + 1.5) * $period - $before_edge}]
        set vsup [at $rows $vcol $from]
        if {$vsup <= 0} { error "the supply is $vsup V at $from s" }
        for {set b 0} {$b < $nbits} {incr b} {
            set col [lsearch -exact $head v(q$b)]
            set rail [expr {(($word >> $b) & 1) ? $vsup : 0.0}]
            set values [list [at $rows $col $from] [at $rows $col $to]]
            foreach row $rows {
                set t [lindex $row 0]
                if {$t > $from && $t < $to} { lappend values [lindex $row $col] }
            }
            foreach v $values {
                set move [expr {abs($v - $rail) / $vsup}]
                if {$worst eq "" || $move > $worst} { set worst $move }
            }
        }
    }
    return $worst
}

if {[info exists argv0] && [file tail $argv0] eq "readback.tcl"} {
    lassign $argv pattern period path nbits
    if {$nbits eq ""} { set nbits 16 }
    if {[llength $argv] ni {3 4} || ![string is double -strict $period] || $period <= 0
        || ![string is integer -strict $nbits] || $nbits < 1 || $nbits > 16} {
        puts stderr "usage: readback.tcl PATTERN PERIOD_NS FILE \[BITS 1-16\]"; exit 2
    }
    set period [expr {$period * 1e-9}]
    if {[catch {
        set parsed [readback::parse $path $nbits]
        lassign [readback::count $pattern $period $parsed $nbits] ok total
        set still [readback::still $pattern $period $parsed $nbits]
    } result]} {
        puts stderr "readback: $result"; exit 1
    }
    puts "bits_ok = $ok"
    puts "bits_total = $total"
    if {$still ne ""} { puts [format "q_still_rel = %.6g" $still] }
}
