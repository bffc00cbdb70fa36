#!/usr/bin/env tclsh
# Hold static noise margin of a bitcell from its butterfly, by Seevinck's method turned by 45 degrees

# A lobe below the floor is the nanovolt sliver beyond a stable point, not a lobe.
namespace eval snm {
    variable lobe_floor 1e-3
}

# {v qb_of_q q_of_qb} from hold's butterfly.txt, the sweep rising
proc snm::parse {path} {
    if {![file readable $path]} { error "no butterfly file $path" }
    set f [open $path]; set text [read $f]; close $f
    set lines [split [string trim $text] \n]
    if {[llength $lines] == 0 || [string trim [lindex $lines 0]] eq ""} { error "the butterfly file $path is empty" }
    set head [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $head] != 3 || [lindex $head 1] ne "qb_of_q" || [lindex $head 2] ne "q_of_qb"} {
        error "the header is not 'v-sweep qb_of_q q_of_qb' (it is: $head)"
    }
    set v {}; set qb_of_q {}; set q_of_qb {}
    foreach line [lrange $lines 1 end] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 3} { error "garbled row '$line'" }
        foreach w $words {
            if {![string is double -strict $w] || [regexp -nocase {nan|inf} $w]} { error "not a number '$w' in row '$line'" }
        }
        lassign $words x y z
        if {[llength $v] > 0 && $x <= [lindex $v end]} { error "the sweep does not rise at row '$line'" }
        lappend v $x; lappend qb_of_q $y; lappend q_of_qb $z
    }
    if {[llength $v] < 3} { error "the butterfly file $path holds fewer than three sweep points" }
    return [list $v $qb_of_q $q_of_qb]
}

# q where the polyline (qs, cs) reaches c, by linear interpolation; cs rises strictly and brackets c.
proc snm::q_at {cs qs c} {
    set lo 0; set hi [expr {[llength $cs] - 1}]
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex $cs $mid] <= $c} { set lo $mid } else { set hi $mid }
    }
    set c0 [lindex $cs $lo]; set c1 [lindex $cs $hi]
    set q0 [lindex $qs $lo]; set q1 [lindex $qs $hi]
    if {$c1 == $c0} { return $q0 }
    return [expr {$q0 + ($q1 - $q0) * ($c - $c0) / ($c1 - $c0)}]
}

# {s_q0 s_q1}: the side of the largest nested square in the lobe of q = 0 and in that of q = 1, in volts.
proc snm::lobes {v qb_of_q q_of_qb} {
    variable lobe_floor
    # each curve as q against c = q - qb, c rising
    set cA {}; set qA {}
    foreach x $v y $qb_of_q { lappend cA [expr {$x - $y}]; lappend qA $x }
    set cB {}; set qB {}
    foreach x [lreverse $q_of_qb] y [lreverse $v] { lappend cB [expr {$x - $y}]; lappend qB $x }
    foreach {name cs} [list "qb(q)" $cA "q(qb)" $cB] {
        for {set i 1} {$i < [llength $cs]} {incr i} {
            if {[lindex $cs $i] <= [lindex $cs [expr {$i - 1}]]} {
                error "the curve $name is no falling transfer curve: q - qb stops rising at point $i"
            }
        }
    }
    # lines that meet both curves, and the corners of s(c) among them
    set cmin [expr {max([lindex $cA 0], [lindex $cB 0])}]
    set cmax [expr {min([lindex $cA end], [lindex $cB end])}]
    if {$cmin >= $cmax} { error "the two curves share no line q - qb = c: no butterfly" }
    set cs [list $cmin $cmax]
    foreach c [concat $cA $cB] { if {$c > $cmin && $c < $cmax} { lappend cs $c } }
    set cs [lsort -real -unique $cs]
    # runs of one sign of s in c order, each with its largest |s|
    set runs {}; set sign 0; set peak 0.0
    foreach c $cs {
        set s [expr {[q_at $cA $qA $c] - [q_at $cB $qB $c]}]
        set sg [expr {$s > 0 ? 1 : ($s < 0 ? -1 : 0)}]
        if {$sg != $sign} {
            if {$sign != 0} { lappend runs [list $sign $peak] }
            set sign $sg; set peak 0.0
        }
        set peak [expr {max($peak, abs($s))}]
    }
    if {$sign != 0} { lappend runs [list $sign $peak] }
    set lobes {}
    foreach r $runs { if {[lindex $r 1] >= $lobe_floor} { lappend lobes $r } }
    set signs [join [lmap r $lobes { expr {[lindex $r 0] > 0 ? "+" : "-"} }] ""]
    if {$signs ne "+-"} {
        error "the curves do not cross three times: along q - qb the lobes of [expr {1e3 * $lobe_floor}] mV or more run '$signs', not '+-' (the q = 0 lobe, then the q = 1 lobe): a failed cell?"
    }
    return [list [lindex $lobes 0 1] [lindex $lobes 1 1]]
}

# {snm s_q0 s_q1} in mV from a butterfly file.
proc snm::measure {path} {
    lassign [lobes {*}[parse $path]] s0 s1
    return [lmap s [list [expr {min($s0, $s1)}] $s0 $s1] { expr {1e3 * $s} }]
}

if {[info exists argv0] && [file tail $argv0] eq "snm.tcl"} {
    if {[llength $argv] != 1} { puts stderr "usage: snm.tcl FILE"; exit 2 }
    if {[catch {snm::measure [lindex $argv 0]} result]} { puts stderr "snm: $result"; exit 1 }
    lassign $result snm s0 s1
    puts [format "snm_mv = %.1f" $snm]
    puts [format "snm_q0_mv = %.1f" $s0]
    puts [format "snm_q1_mv = %.1f" $s1]
}
