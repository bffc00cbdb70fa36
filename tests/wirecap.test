# Tests of the wiring capacitance sum (meas/wirecap.tcl).
package require tcltest 2
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. meas wirecap.tcl]
set small [file join $here cases wirecap_small.spice]

proc rounded {rows} {
    set out {}
    foreach row $rows { lappend out [list [lindex $row 0] [format %.3f [lindex $row 1]]] }
    return $out
}

test wirecap-1.0 {a coupling counts whole on both nets, a ground capacitor on its one net} -body {
    rounded [wirecap::report $small {a b c}]
} -result {{a 2.000} {b 0.700} {c 0.250} {sum 2.950}}

test wirecap-1.1 {the supply a net couples to is a net like any other} -body {
    rounded [wirecap::report $small {vss}]
} -result {{vss 1.750} {sum 1.750}}

test wirecap-2.0 {a net without capacitors is an error, never 0 fF} -body {
    wirecap::report $small {a xsa_nothere}
} -returnCodes error -result "net xsa_nothere has no capacitor in $small"

test wirecap-2.1 {a missing netlist is an error} -body {
    wirecap::report [file join $here cases no_such.spice] {a}
} -returnCodes error -match glob -result {no netlist *}

test wirecap-2.2 {a netlist without capacitors is an error} -body {
    set path [makeFile "* nothing\nR1 a b 10\n" nocap.spice]
    wirecap::report $path {a}
} -returnCodes error -match glob -result {no capacitors in *}

test wirecap-2.3 {a garbled value is an error} -body {
    wirecap::value 1.2x
} -returnCodes error -result {garbled capacitance '1.2x'}

cleanupTests
