#!/usr/bin/env tclsh
# The model bench: the timed model's stages from block runs, against the macro's access runs at one corner

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches stim.tcl]
source [file join $root meas delay.tcl]

namespace eval model {
    variable modes {fast {flag 1 period 10 supply vdd deck access_fast} low {flag 0 period 20 supply vlow deck access_low}}
    # Standby window, in periods after the schedule's last cycle. The unpreset cells of column 0 come out of their
    # metastable start only about 135 ns after the schedule at ss in LOW, so 8 periods (160 ns) are waited there.
    variable standby {settle 8 span 1}
}

proc model::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { error "$name is not set: run this bench through signoff" }
    return $::env($name)
}

# ngspice in batch mode, one thread; a run that exits non-zero or reports an error voids the bench
proc model::spice {deck} {
    set log [file rootname $deck].log
    set here [pwd]
    cd [file dirname $deck]
    set failed [catch {exec ngspice -b $deck > $log 2>@1} message]
    cd $here
    if {$failed} {
        error "ngspice failed on [file tail $deck] (see $log): $message"
    }
    set f [open $log]
    set text [read $f]
    close $f
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error|fatal|aborted|singular matrix|timestep too small} $line]} {
            error "ngspice on [file tail $deck]: $line"
        }
    }
}

proc model::header {title} {
    return "* $title\n.include [env SIGNOFF_HEADER]\n.include [env SIGNOFF_NETLIST]\n.options klu\n"
}

# ---- block run: the read path of one column with the sequencer, in one mode

proc model::slice_deck {mode} {
    global root inputs
    variable modes
    set m [dict get $modes $mode]
    set sup [dict get $m supply]
    set period [dict get $m period]
    set stop [expr {[standby_window $mode end] + 1}]

    set deck [header "model bench: read path of column 0 with the sequencer, $mode mode"]
    append deck ".include [file join $root netlist slice.spice]\n"
    append deck "Vdd vdd 0 {$sup}\nVcol vcol 0 {$sup}\nVddc vddc 0 {$sup}\nVdrv vdrv 0 {$sup}\n"

    # pins as the macro's benches drive and load them
    foreach pin $inputs { append deck "Xdrv_$pin ${pin}_s 0 0 vdrv vdrv $pin sky130_fd_sc_hd__buf_2\n" }
    append deck "Xld_q0 q0 0 0 vdrv vdrv ql0 sky130_fd_sc_hd__inv_1\nCw_q0 q0 0 10f\n"
    append deck "Xdut clk rst_n ce we mode a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15\n"
    append deck "+ q0 vdd vcol vddc 0 baum_slice\n"

    # the access stimulus; only column 0 is here, so only its cell is preset
    set stim [stimulus access $period [dict get $m flag]]

    # The closing idle clock is stopped and the clock stays low to the end, so that the core settles to its
    # standby current. An idle and a stopped cycle differ in clk alone, and pwl takes its level from stimulus.
    set ops [lmap op [patterns::schedule access] { expr {[lindex $op 0] eq "I" ? {S 0 0} : $op} }]
    set timeline {}
    set k 0
    foreach row [levels $ops [dict get $m flag]] {
        lappend timeline [list [expr {$k * $period}] $period $row]
        incr k
    }
    set clock "Vclk_s clk_s 0 [pwl [points $timeline clk]]"

    foreach line [split $stim \n] {
        if {[string match .ic* $line] && ![string match {*xdut.xcore.xc0.*} $line]} { continue }
        if {[string match {Vclk_s *} $line]} { set line $clock }
        append deck $line\n
    }

    append deck ".options trtol=1\n.tran 0.2n ${stop}n\n"
    append deck ".control\nset num_threads=1\nrun\nset wr_singlescale\nset wr_vecnames\n"
    append deck "wrdata slice_$mode.txt v(vdd) v(clk) v(xdut.rd) v(xdut.xcore.rwl15) v(xdut.rdone) v(xdut.xcore.sae)"
    append deck " v(q0) i(vdd) i(vcol)\n.endc\n.end\n"
    return $deck
}

# Start or end (ns) of the standby window of the slice deck in mode.
proc model::standby_window {mode which} {
    variable modes
    variable standby
    set period [dict get $modes $mode period]
    set cycles [llength [levels [patterns::schedule access] [dict get $modes $mode flag]]]
    set start [expr {($cycles + [dict get $standby settle]) * $period}]
    if {$which eq "start"} { return $start }
    return [expr {$start + [dict get $standby span] * $period}]
}

# Mean of column name over [from, to], by the trapezoid rule.
proc model::mean {table name from to} {
    set sum 0.0
    set t0 $from
    set v0 [delay::at $table $name $from]
    foreach t [dict get $table time] v [delay::column $table $name] {
        if {$t <= $from} { continue }
        if {$t >= $to} { break }
        set sum [expr {$sum + ($v + $v0) / 2.0 * ($t - $t0)}]
        set t0 $t
        set v0 $v
    }
    set v [delay::at $table $name $to]
    set sum [expr {$sum + ($v + $v0) / 2.0 * ($to - $t0)}]
    return [expr {$sum / ($to - $from)}]
}

# Mean of column name over the time points inside [from, to], by the trapezoid rule. While the core is quiet the
# supply currents ring from step to step (trapezoidal integration) by some uA; the steps' own trapezoids cancel that
# ringing exactly, but an end interpolated inside a step does not.
proc model::sample_mean {table name from to} {
    set times [dict get $table time]
    foreach t [list $from $to] {
        if {$t < [lindex $times 0] || $t > [lindex $times end]} { error "time $t s lies outside the run" }
    }
    set sum 0.0
    set t0 {}
    foreach t $times v [delay::column $table $name] {
        if {$t < $from} { continue }
        if {$t > $to} { break }
        if {$t0 ne ""} { set sum [expr {$sum + ($v + $v0) / 2.0 * ($t - $t0)}] } else { set first $t }
        set t0 $t
        set v0 $v
    }
    if {$t0 eq "" || $t0 == $first} { error "fewer than two time points between $from and $to s" }
    return [expr {$sum / ($t0 - $first)}]
}

# Supply current of the whole core: the periphery's and 16 columns' (A, drawn from the supply), by the mean named.
proc model::core_current {table from to {average mean}} {
    return [expr {-([$average $table i(vdd) $from $to] + 16 * [$average $table i(vcol) $from $to])}]
}

# The model's parameters of one mode from its block run: stages (ns), energies (pJ) and standby current (uA).
proc model::parameters {table mode} {
    variable modes
    set m [dict get $modes $mode]
    set period [expr {[dict get $m period] * 1e-9}]
    set f [delay::measure $table access $period {0}]
    set p [dict create]
    foreach {name figure} {t_clk_rd t_clk_rd_ns t_rd_rwl t_rd_rwl_ns t_rwl_rdone t_rwl_rdone_ns t_rdone_sae t_rdone_sae_ns} {
        dict set p $name [dict get $f $figure]
    }
    # sae to q: the later of q0's rise and fall, so that the stages add up to the column's access
    dict set p t_sae_q [expr {[dict get $f t_access_ns] - [dict get $p t_clk_rd] - [dict get $p t_rd_rwl] \
        - [dict get $p t_rwl_rdone] - [dict get $p t_rdone_sae]}]

    # rd's fall to rdone's fall, in the read where q rises (cycle 4)
    set vs [delay::at $table v(vdd) [expr {4.5 * $period}]]
    set up [delay::cross $table v(xdut.rdone) [expr {$vs / 2}] rise [expr {4.5 * $period}] [expr {5.5 * $period}]]
    set rd_fall [delay::cross $table v(xdut.rd) [expr {$vs / 2}] fall $up [expr {5.5 * $period}]]
    set rdone_fall [delay::cross $table v(xdut.rdone) [expr {$vs / 2}] fall $rd_fall [expr {5.5 * $period}]]
    dict set p t_restore [expr {($rdone_fall - $rd_fall) * 1e9}]

    # leakage with the clock stopped and the core settled, then each access's charge less that leakage
    set from [expr {[standby_window $mode start] * 1e-9}]
    set to [expr {[standby_window $mode end] * 1e-9}]
    set middle [expr {($from + $to) / 2}]
    set leak [core_current $table $from $to sample_mean]
    set early [core_current $table $from $middle sample_mean]
    set late [core_current $table $middle $to sample_mean]
    # A window whose halves differ by more than a fifth of its mean was still settling.
    if {abs($early - $late) > 0.2 * abs($leak)} {
        error [format "the core current had not settled in the standby window of %s mode (%.4g uA, then %.4g uA)" \
            $mode [expr {$early * 1e6}] [expr {$late * 1e6}]]
    }
    dict set p i_standby [expr {$leak * 1e6}]
    foreach {name cycle} {e_write 3 e_read 4} {
        set i [core_current $table [expr {($cycle + 0.5) * $period}] [expr {($cycle + 1.5) * $period}]]
        dict set p $name [expr {($i - $leak) * $period * $vs * 1e12}]
    }
    return $p
}

# ---- the model in Icarus on the access schedule

proc model::params_svh {params} {
    set out ""
    foreach {name key} {T_CLK_RD t_clk_rd T_RD_RWL t_rd_rwl T_RWL_RDONE t_rwl_rdone T_RDONE_SAE t_rdone_sae
                        T_SAE_Q t_sae_q T_RESTORE t_restore E_READ_PJ e_read E_WRITE_PJ e_write
                        I_STANDBY_UA i_standby} {
        foreach mode {fast low} {
            lappend out [format "    .%s_%s(%.6g)" $name [string toupper $mode] [dict get $params $mode $key]]
        }
    }
    return [join $out ",\n"]\n
}

proc model::schedule_file {path} {
    set f [open $path w]
    foreach {addr word} [patterns::preset access] { puts $f [format "P %d %04x" $addr $word] }
    foreach op [patterns::schedule access] {
        lassign $op kind addr data
        puts $f [format "%s %d %04x" $kind $addr $data]
    }
    close $f
}

# The model's access in one mode (ns): every read after the first, clock edge to q's change, which must bring the
# word that the schedule expects.
proc model::icarus {dir mode} {
    global root
    variable modes
    set m [dict get $modes $mode]
    set period [dict get $m period]
    set exe [file join $dir model_$mode.vvp]
    set supply [env SIGNOFF_[string toupper [dict get $m supply]]]
    exec iverilog -g2012 -I $dir -Pmodel_access.PERIOD_NS=$period -Pmodel_access.FAST=[dict get $m flag] \
        -Pmodel_access.SUPPLY_V=$supply \
        -o $exe [file join $root benches model_access.sv] [file join $root model baum_model.sv] \
        [file join $root rtl baum_seq.sv] 2>@1
    set text [exec sh -c "cd '$dir' && vvp -n '$exe'"]
    write_file [file join $dir model_$mode.log] $text\n
    return [log_access $text $mode]
}

# The worst access (ns) in the model's log of the access schedule in mode. A misuse, a read without its q change, or
# a change to a word other than the schedule's fails.
proc model::log_access {text mode} {
    variable modes
    set period [dict get $modes $mode period]
    if {![regexp -line {^baum_model: \d+ misuse events$} $text]} { error "the model's log in $mode mode has no count of misuse events" }
    if {![regexp -line {^baum_model: 0 misuse events$} $text] || [regexp -line {^baum_model: .*q goes to X} $text]} {
        error "the model reported misuse in $mode mode (model_$mode.log)"
    }

    set changes {}
    foreach line [split $text \n] {
        if {![regexp {^q (\S+) (\S+)$} $line -> t word]} { continue }
        if {![string is double -strict $t] || ![regexp {^[0-9a-fA-F]{4}$} $word]} { error "model: garbled q change '$line'" }
        lappend changes $t $word
    }
    set worst -Inf
    foreach read [lrange [patterns::reads access] 1 end] {
        lassign $read cycle addr expected
        set edge [expr {($cycle + 0.5) * $period}]
        set found 0
        foreach {t word} $changes {
            if {$t > $edge && $t < $edge + $period} {
                if {[scan $word %x] != $expected} { error "model: read in cycle $cycle gave $word, not [format %04x $expected]" }
                set worst [expr {max($worst, $t - $edge)}]
                set found 1
            }
        }
        if {!$found} { error "model: no q change for the read in cycle $cycle ($mode mode)" }
    }
    return $worst
}

# ---- a deck of the project's benches, with signoff's header and netlists

# The deck's own includes point into the project; the column comes from signoff's netlist alone, so the deck's
# schematic copy of it is left out. Its extraction is flat, so a net inside one of the column's leaf cells
# (xcol.xsa.m) is named with an underscore (xcol.xsa_m), as signoff names it in its own deck runs.
proc model::rewrite {source} {
    global root
    set f [open $source]
    set lines [split [read $f] \n]
    close $f
    set deck [header "[file tail $source], with signoff's header and netlists"]
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.include\s+(\S+)} $line -> path]} {
            set path [file normalize [file join [file dirname $source] $path]]
            if {$path eq [file join $root netlist column.spice]} { continue }
            set line ".include $path"
        }
        regsub -all {(xcol\.x\w+)\.} $line {\1_} line
        append deck $line\n
    }
    return $deck
}

proc model::write_file {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

proc model::main {} {
    global root
    variable modes
    set dir [env SIGNOFF_DIR]
    set params [dict create]
    set figures {}

    foreach mode {fast low} {
        set deck [file join $dir slice_$mode.sp]
        write_file $deck [slice_deck $mode]
        spice $deck
        dict set params $mode [parameters [delay::parse [file join $dir slice_$mode.txt]] $mode]
    }
    write_file [file join $dir model_params.svh] [params_svh $params]
    schedule_file [file join $dir schedule.txt]

    foreach mode {fast low} {
        set model_ns [icarus $dir $mode]
        set deck [file join $dir macro_$mode.sp]
        write_file $deck [rewrite [file join $root benches [dict get $modes $mode deck].sp]]
        spice $deck
        set macro [delay::measure [delay::parse [file join $dir access.txt]] access \
            [expr {[dict get $modes $mode period] * 1e-9}]]
        file rename -force [file join $dir access.txt] [file join $dir access_$mode.txt]
        set macro_ns [dict get $macro t_access_ns]
        foreach key {t_clk_rd t_rd_rwl t_rwl_rdone t_rdone_sae t_sae_q t_restore} {
            lappend figures ${key}_${mode}_ns [dict get $params $mode $key]
        }
        foreach key {e_read e_write} { lappend figures ${key}_${mode}_pj [dict get $params $mode $key] }
        lappend figures i_standby_${mode}_ua [dict get $params $mode i_standby]
        lappend figures model_${mode}_ns $model_ns macro_${mode}_ns $macro_ns
        lappend figures ${mode}_err_pct [expr {100.0 * abs($model_ns - $macro_ns) / $macro_ns}]
    }
    foreach {name value} $figures { puts [format "%s = %.6g" $name $value] }
}

if {[info exists argv0] && [file tail $argv0] eq "model.tcl"} {
    if {[catch model::main message]} {
        puts stderr "model: $message"
        exit 1
    }
}
