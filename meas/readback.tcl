#!/usr/bin/env tclsh
# Read-back of a macro bench's q pins: tclsh meas/readback.tcl PATTERN PERIOD_NS FILE [BITS]

source [file join [file dirname [file normalize [info script]]] patterns.tcl]
source [file join [file dirname [file normalize [info script]]] wrdata.tcl]

# A read in cycle c is sampled just before the next clock rise, at (c + 1.5) T - 0.2 ns, and a bit is right only within
# 20 % of the supply from its rail. BITS counts q0 up, for the short bench's one column.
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
