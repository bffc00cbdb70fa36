# Each bench's step bound against its stimulus: no run of full steps ends a hair short of a stimulus corner
package require tcltest 2
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
set benches [file join $here .. benches]

# Times in units of 0.1 ps, so that every time of the decks is a whole number (ps times to whole ps).
proc units {word} {
    if {$word eq "0"} { return 0 }
    if {![regexp {^([0-9]+)(?:\.([0-9]*))?([np])$} $word -> whole frac unit]} { error "not a time in ns or ps: '$word'" }
    set frac [string range "${frac}0000" 0 3]
    set t [expr {$whole * 10000 + [scan $frac %d]}]
    return [expr {$unit eq "n" ? $t : $t / 1000}]
}

proc has_tran {deck} {
    set text [read [set f [open $deck]]][close $f]
    regexp -line {^\.tran\s} $text
}

# {bound stop corners} of a deck: its .tran line, and every pwl corner of the deck and of its stimulus file.
proc deck_times {deck} {
    set text [read [set f [open $deck]]][close $f]
    if {![regexp -line {^\.tran\s+(\S+)\s+(\S+)} $text -> bound stop]} { error "$deck has no .tran line" }
    foreach include [regexp -all -inline -line {^\.include\s+(stim/\S+)} $text] {
        if {[string match stim/* $include]} {
            append text \n [read [set f [open [file join [file dirname $deck] $include]]]][close $f]
        }
    }
    set corners {}
    foreach {all points} [regexp -all -inline -nocase {pwl\(([^)]*)\)} $text] {
        foreach {t v} [regexp -all -inline {\S+} $points] { lappend corners [units $t] }
    }
    return [list [units $bound] [units $stop] [lsort -integer -unique $corners]]
}

# The closest that full steps come to a later corner or the stop time, as a fraction of the bound (0 to 0.5). After a
# corner ngspice steps a tenth of the bound and doubles while nothing moves, so full steps start 1.5 bounds on.
proc closest_landing {bound stop corners} {
    set times [lsort -integer -unique [concat [lmap t $corners { expr {$t < $stop ? $t : [continue]} }] $stop]]
    set best 0.5
    set n [llength $times]
    for {set i 0} {$i < $n} {incr i} {
        set from [expr {[lindex $times $i] + 3 * $bound / 2}]
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            set rest [expr {([lindex $times $j] - $from)}]
            if {$rest <= 0} { continue }
            set r [expr {double($rest % $bound) / $bound}]
            set r [expr {min($r, 1 - $r)}]
            if {$r < $best} { set best $r }
        }
    }
    return $best
}

test tranbound-1.0 {a 20 ps bound on access_fast lands on the stop time, as seen (the check finds the known case)} -body {
    lassign [deck_times [file join $benches access_fast.sp]] bound stop corners
    closest_landing [units 0.02n] $stop $corners
} -result 0.0

test tranbound-1.1 {every bench's own bound stays at least a tenth of a bound clear of every later corner} -body {
    set near {}
    foreach deck [lsort [glob -directory $benches *.sp]] {
        if {![has_tran $deck]} { continue }
        lassign [deck_times $deck] bound stop corners
        if {[llength $corners] == 0} { continue }
        set r [closest_landing $bound $stop $corners]
        if {$r < 0.1} { lappend near "[file tail $deck] $r" }
    }
    set near
} -result {}

test tranbound-1.2 {the benches with a stimulus are all checked} -body {
    set checked 0
    foreach deck [glob -directory $benches *.sp] {
        if {[has_tran $deck] && [llength [lindex [deck_times $deck] 2]] > 0} { incr checked }
    }
    expr {$checked >= 8}
} -result 1

cleanupTests
