#!/usr/bin/env tclsh
# Clock-to-data delays of a BAUM read from a bench's waveform table (ngspice wrdata).

source [file join [file dirname [file normalize [info script]]] patterns.tcl]
source [file join [file dirname [file normalize [info script]]] wrdata.tcl]

namespace eval delay {
    # probes of the read path, as the benches' wrdata names them
    variable probes {
        supply v(vdd)
        clk    v(clk)
        rd     v(xdut.rd)
        rwl    v(xdut.xcore.rwl15)
        rdone  v(xdut.rdone)
        sae    v(xdut.xcore.sae)
    }
    # A read's edges are looked for from 0.3 T after its cycle starts (0.2 T ahead of its clock edge) to 0.3 T into
    # the next cycle, so that the previous read's late edges are never taken for this one's.
    variable window_start 0.3
}

# Parse a wrdata table: a header "time NAME ..." and one row of numbers a time point, after any lines starting with #
# (the test inputs' own note). Returns a dict of the column names to lists of values ("time" included).
proc delay::parse {path} {
    lassign [wrdata::table $path] head rows
    set table [dict create]
    set i 0
    foreach name $head {
        dict set table $name [lmap row $rows { lindex $row $i }]
        incr i
    }
    return $table
}

proc delay::column {table name} {
    if {![dict exists $table $name]} { error "the file has no column $name (it has: [dict keys $table])" }
    return [dict get $table $name]
}

# Linear interpolation of column name at time t.
proc delay::at {table name t} {
    set times [dict get $table time]
    set values [column $table $name]
    if {$t < [lindex $times 0] || $t > [lindex $times end]} { error "time $t s lies outside the run" }
    set lo 0
    set hi [expr {[llength $times] - 1}]
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex $times $mid] <= $t} { set lo $mid } else { set hi $mid }
    }
    set t0 [lindex $times $lo]
    set t1 [lindex $times $hi]
    set v0 [lindex $values $lo]
    set v1 [lindex $values $hi]
    if {$t1 == $t0} { return $v1 }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / double($t1 - $t0)}]
}

# The first time in [from, to] at which column name crosses level in direction dir (rise or fall), by linear
# interpolation between time points. A crossing that isn't there is an error naming the edge.
proc delay::cross {table name level dir from to} {
    set times [dict get $table time]
    set values [column $table $name]
    set n [llength $times]
    for {set i 1} {$i < $n} {incr i} {
        set t1 [lindex $times $i]
        if {$t1 < $from} { continue }
        set t0 [lindex $times [expr {$i - 1}]]
        if {$t0 > $to} { break }
        set v0 [lindex $values [expr {$i - 1}]]
        set v1 [lindex $values $i]
        if {$dir eq "rise"} {
            set hit [expr {$v0 < $level && $v1 >= $level}]
        } else {
            set hit [expr {$v0 > $level && $v1 <= $level}]
        }
        if {!$hit} { continue }
        set t [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
        if {$t >= $from && $t <= $to} { return $t }
    }
    error [format "no %s edge of %s through %.4g V between %.4f and %.4f ns" $dir $name $level [expr {$from * 1e9}] \
        [expr {$to * 1e9}]]
}

# Largest value of column name in [from, to] (time points inside, and the ends interpolated).
proc delay::peak {table name from to} {
    set best [at $table $name $from]
    set end [at $table $name $to]
    if {$end > $best} { set best $end }
    foreach t [dict get $table time] v [column $table $name] {
        if {$t > $from && $t < $to && $v > $best} { set best $v }
    }
    return $best
}

# The q edges of a schedule: each read after the first, every bit (of bits) that differs from the word read before,
# as {cycle bit dir}.
proc delay::edges {schedule {bits {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}}} {
    set out {}
    set previous {}
    foreach read [patterns::reads $schedule] {
        lassign $read cycle addr word
        if {$previous ne ""} {
            foreach b $bits {
                set old [expr {($previous >> $b) & 1}]
                set new [expr {($word >> $b) & 1}]
                if {$old != $new} { lappend out [list $cycle $b [expr {$new ? "rise" : "fall"}]] }
            }
        }
        set previous $word
    }
    if {[llength $out] == 0} { error "schedule $schedule has no q edge to measure" }
    return $out
}

# Every figure of the reads of schedule at period T (seconds), as an ordered dict of name to value: each q edge's
# clock-to-data delay (ns), the worst edge (t_access_ns), the stages of the first read with a rising q, sae's pulse
# (its lowest peak over supply, its narrowest width at half supply) over every measured read, and the latch's capture
# time in the first bit's column with the pulse's width over it. A bench with fewer q pins (the model bench's one
# column) names its bits.
proc delay::measure {table schedule period {bits {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}}} {
    variable probes
    variable window_start
    set supply [dict get $probes supply]
    set edges [edges $schedule $bits]
    set cycles [lsort -integer -unique [lmap e $edges { lindex $e 0 }]]

    # clock edge and threshold of each read
    foreach c $cycles {
        set from($c) [expr {($c + $window_start) * $period}]
        set to($c) [expr {$from($c) + $period}]
        set vs($c) [at $table $supply $from($c)]
        if {$vs($c) <= 0} { error "the supply is $vs($c) V at $from($c) s" }
        set half($c) [expr {$vs($c) / 2}]
        set tclk($c) [cross $table [dict get $probes clk] $half($c) rise $from($c) $to($c)]
    }

    # every q edge
    set figures [dict create]
    set worst -Inf
    set worst_edge {}
    foreach e $edges {
        lassign $e c b dir
        set t [cross $table v(q$b) $half($c) $dir $tclk($c) $to($c)]
        set d [expr {($t - $tclk($c)) * 1e9}]
        dict set figures t_q${b}_${dir}_ns $d
        lappend q($c,$dir) $t
        if {$d > $worst} {
            set worst $d
            set worst_edge "q$b $dir in cycle $c"
        }
    }
    dict set figures t_access_ns $worst
    dict set figures worst_edge $worst_edge

    # stages of the first read in which q rises
    set c [lindex [lsearch -inline -index 2 $edges rise] 0]
    if {$c ne ""} {
        set t0 $tclk($c)
        foreach stage {rd rwl rdone sae} {
            set stage_time($stage) [cross $table [dict get $probes $stage] $half($c) rise $t0 $to($c)]
        }
        set tq [tcl::mathfunc::max {*}$q($c,rise)]
        dict set figures t_clk_rd_ns [expr {($stage_time(rd) - $t0) * 1e9}]
        dict set figures t_rd_rwl_ns [expr {($stage_time(rwl) - $stage_time(rd)) * 1e9}]
        dict set figures t_rwl_rdone_ns [expr {($stage_time(rdone) - $stage_time(rwl)) * 1e9}]
        dict set figures t_rdone_sae_ns [expr {($stage_time(sae) - $stage_time(rdone)) * 1e9}]
        dict set figures t_sae_q_ns [expr {($tq - $stage_time(sae)) * 1e9}]
    }

    # sae pulse of every measured read, and the time the first bit's latch takes to capture it: from sae's rise to its
    # q at half supply, since the latch's hold stage is fed from q
    set sae [dict get $probes sae]
    set peak Inf
    set width Inf
    set capture -Inf
    set ratio Inf
    foreach c $cycles {
        set p [expr {[peak $table $sae $from($c) $to($c)] / $vs($c)}]
        set up [cross $table $sae $half($c) rise $tclk($c) $to($c)]
        set down [cross $table $sae $half($c) fall $up $to($c)]
        set w [expr {($down - $up) * 1e9}]
        if {$p < $peak} { set peak $p }
        if {$w < $width} { set width $w }
        set e [lsearch -inline -regexp $edges "^$c [lindex $bits 0] "]
        if {$e eq ""} { continue }
        set k [expr {([cross $table v(q[lindex $bits 0]) $half($c) [lindex $e 2] $up $to($c)] - $up) * 1e9}]
        if {$k > $capture} { set capture $k }
        if {$w / $k < $ratio} { set ratio [expr {$w / $k}] }
    }
    if {$capture == -Inf} { error "no read of the schedule moves bit [lindex $bits 0]" }
    dict set figures sae_peak_rel $peak
    dict set figures sae_width_ns $width
    dict set figures t_capture_ns $capture
    dict set figures sae_capture_ratio $ratio
    return $figures
}

# "name = number" lines for signoff, the worst edge as a note
proc delay::report {figures} {
    set lines {}
    dict for {name value} $figures {
        if {$name eq "worst_edge"} {
            lappend lines "worst edge: $value"
        } else {
            lappend lines [format "%s = %.6g" $name $value]
        }
    }
    return [join $lines \n]
}

if {[info exists argv0] && [file tail $argv0] eq "delay.tcl"} {
    if {[llength $argv] != 3 || ![string is double -strict [lindex $argv 1]] || [lindex $argv 1] <= 0} {
        puts stderr "usage: delay.tcl SCHEDULE PERIOD_NS FILE"
        exit 2
    }
    lassign $argv schedule period path
    if {[catch {delay::measure [delay::parse $path] $schedule [expr {$period * 1e-9}]} figures]} {
        puts stderr "delay: $figures"
        exit 1
    }
    puts [delay::report $figures]
}
