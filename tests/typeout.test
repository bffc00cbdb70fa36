# Tests of the typed-out leaf schematics against their generator and the architecture's ports and rules
package require tcltest 2
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root xschem typeout.tcl]
proc slurp {path} { set f [open $path]; set t [read $f]; close $f; return $t }

test typeout-1.0 {every committed schematic is the generator's output} -body {
    set stale {}
    foreach c [typeout::all] {
        if {[typeout::$c] ne [slurp [file join $root xschem $c.sch]]} { lappend stale $c }
    }
    set stale
} -result {}

test typeout-2.0 {port order of ctl is the one that the core instantiates} -body {
    set names {}
    foreach l [split [typeout::ctl] \n] {
        if {[regexp {^C \{devices/(i|o|io)pin.sym\} .* lab=(\S+)\}$} $l -> dir name]} { lappend names $name }
    }
    set names
} -result {rd wr rdone wl_far ww_far mode_q wl_en pre_c_n pre_c wen_c sae saeb tap vdd vss}

test typeout-2.1 {port order of sense is the one that the column instantiates} -body {
    set names {}
    foreach l [split [typeout::sense] \n] {
        if {[regexp {^C \{devices/(i|o|io)pin.sym\} .* lab=(\S+)\}$} $l -> dir name]} { lappend names $name }
    }
    set names
} -result {rbl sae saeb pre_c q vdd vss}

test typeout-4.1 {R4: the sense's latch takes sae and saeb from outside and holds no clock inverter} -body {
    set gates {}
    foreach l [split [typeout::sense] \n] {
        if {[regexp {^C \{devices/lab_pin.sym\} \S+ \S+ 0 0 \{name=l\d+g lab=(\S+)\}$} $l -> g]} { lappend gates $g }
    }
    set outs {}
    foreach l [split [typeout::sense] \n] {
        if {[regexp {name=l\d+[ts] lab=(sae|saeb)\}$} $l -> n]} { lappend outs $n }
    }
    list [expr {"sae" in $gates}] [expr {"saeb" in $gates}] $outs
} -result {1 1 {}}

test typeout-3.0 {every device has junction areas and perimeters and a size reason} -body {
    set bad {}
    foreach c [typeout::all] {
        foreach l [split [typeout::$c] \n] {
            if {[string match "C \{sky130_fd_pr/*" $l] && ![regexp {ad=.*as=.*pd=.*ps=} $l]} { lappend bad $l }
        }
        set n [llength [regexp -all -inline {sky130_fd_pr/} [typeout::$c]]]
        set t [llength [regexp -all -inline {\nT \{M} [typeout::$c]]]
        if {$n != $t} { lappend bad "$c: $n devices, $t reasons" }
    }
    set bad
} -result {}

test typeout-4.0 {R7: the ww_far release nfet of ctl is at least twice as wide as its series pfets} -body {
    set s [typeout::ctl]
    regexp {name=MNW2 L=\S+ W=(\S+)} $s -> wn
    regexp {name=MPW2 L=\S+ W=(\S+)} $s -> wp
    expr {$wn >= 2 * $wp}
} -result 1

cleanupTests
