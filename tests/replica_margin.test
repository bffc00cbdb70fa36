# Tests of the replica margin's parse and arithmetic, on hand-written logs in unit_replica's form
package require tcltest 2
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. benches replica_margin.tcl]
proc case {name} { file join $::here cases $name }
proc rounded {figures} { dict map {name value} $figures { format %.4f $value } }

test margin-1.0 {the echoed figures of both modes are read, and the .meas lines of the log are not} -body {
    set got [margin::figures [case margin_good.log]]
    list [dict get $got t_rdone_fast_ns] [dict get $got t_col_trip_low_ns] [dict get $got rdone_ok_low] \
        [dict exists $got tw1] [dict size $got]
} -result {1.2 1.376 4 0 9}

test margin-1.1 {FAST: 0.88 ns / (1 - 4 x 3 %) = 1.0 ns, 0.2 ns before rdone; LOW: 1.376 ns / (1 - 4 x 3.5 %) = 1.6 ns, 0.1 ns after it} -body {
    rounded [margin::margins [margin::figures [case margin_good.log]]]
} -result {t_rdone_fast_ns 1.2000 t_weak_trip_fast_ns 1.0000 margin_fast_ns 0.2000 t_rdone_low_ns 1.5000 t_weak_trip_low_ns 1.6000 margin_low_ns -0.1000}

test margin-2.0 {a garbled figure fails} -body {
    margin::figures [case margin_garbled.log]
} -returnCodes error -result {garbled figure in margin_garbled.log: 't_col_trip_low_ns = 1.37.6'}

test margin-2.1 {a log that stops after FAST fails for want of the LOW figures} -body {
    margin::margins [margin::figures [case margin_no_low.log]]
} -returnCodes error -result {unit_replica printed no t_rdone_low_ns}

test margin-2.2 {a log without any figure fails} -body {
    margin::figures [case margin_no_figures.log]
} -returnCodes error -result {margin_no_figures.log holds no figures}

test margin-2.3 {a missing log fails} -body {
    margin::figures [case no_such_file.log]
} -returnCodes error -match glob -result {no log *no_such_file.log}

test margin-3.0 {sourcing the bench outside signoff defines it and runs nothing} -body {
    exec tclsh << "unset -nocomplain env(SIGNOFF_DIR); source [file join $here .. benches replica_margin.tcl]; puts \[info procs margin::main\]"
} -result ::margin::main

cleanupTests
