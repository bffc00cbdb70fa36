#!/usr/bin/env tclsh
# Icarus run of the sequencer's self-checking bench around the timed model; prints its failures.

set root [file dirname [file dirname [file normalize [info script]]]]
if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
    puts stderr "seq_bench: SIGNOFF_DIR is not set: run this bench through signoff"
    exit 1
}
set exe [file join $env(SIGNOFF_DIR) seq_bench.vvp]
if {[catch {
    exec iverilog -g2012 -o $exe [file join $root benches seq_bench.sv] [file join $root model baum_model.sv] \
        [file join $root rtl baum_seq.sv] 2>@1
    set text [exec vvp -n $exe 2>@1]
} message]} {
    puts stderr "seq_bench: $message"
    exit 1
}
set f [open [file join $env(SIGNOFF_DIR) seq_bench.log] w]
puts $f $text
close $f
if {![regexp -line {^failures = (\d+)$} $text line]} {
    puts stderr "seq_bench: the bench printed no failures line (seq_bench.log)"
    exit 1
}
foreach l [split $text \n] { if {[string match {seq_bench: FAIL*} $l]} { puts $l } }
puts $line
