#!/usr/bin/env tclsh
# BAUM read stack: the model's sigma(Iread)/Iread against a fixed-seed Monte Carlo (command bench model_vs_mc).

source [file join [file dirname [file normalize [info script]]] stack_devices.tcl]

namespace eval ss {
    variable DECK [file join $ROOT benches read_stack_nb.sp]
}

# The read_stack_nb subcircuit of the bench deck, continuation lines kept
proc ss::deck_subckt {path} {
    if {![file readable $path]} { error "no deck $path" }
    set fh [open $path]; set text [read $fh]; close $fh
    set block {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+read_stack_nb\s} $line]} { set inside 1 }
        if {$inside} { lappend block $line }
        if {$inside && [regexp -nocase {^\.ends\M} $line]} { return [join $block \n] }
    }
    error "$path: no subcircuit read_stack_nb"
}

# One deck of every stack, n copies each. Every copy is its own instance, so the header's mismatch models give
# each device its own draw from signoff's seed; the deck asks for no seed and no statistics itself.
proc ss::mc_deck {header subckt stacks n} {
    set d "* model_vs_mc: $n copies of each read stack, mismatch from the header\n.include $header\n$subckt\n"
    append d "Vl l 0 {vlow}\n"
    set s 0
    foreach st $stacks {
        incr s
        lassign $st wpg lpg wpd lpd
        for {set k 1} {$k <= $n} {incr k} {
            append d "vm_${s}_$k l rbl_${s}_$k 0\n"
            append d "xs_${s}_$k rbl_${s}_$k l l 0 read_stack_nb wpg=$wpg lpg=$lpg wpd=$wpd lpd=$lpd\n"
        }
    }
    append d ".control\nset num_threads=1\nset filetype=ascii\nop\nwrite mc_op.raw\n.endc\n.end\n"
    return $d
}

# Each stack's n currents (uA) from the deck's raw file; fails on a missing, extra or non-positive current
proc ss::mc_values {raw nstacks n} {
    set data [read_raw $raw]
    set out {}
    for {set s 1} {$s <= $nstacks} {incr s} {
        set count [llength [lsearch -all -glob [dict keys $data] "i(vm_${s}_*)"]]
        if {$count != $n} { error "mc_values: $raw holds $count currents of stack $s, not $n" }
        set vals {}
        for {set k 1} {$k <= $n} {incr k} {
            if {![dict exists $data i(vm_${s}_$k)]} { error "mc_values: $raw has no current of stack $s, copy $k" }
            set i [lindex [dict get $data i(vm_${s}_$k)] 0]
            if {$i <= 0} { error "mc_values: stack $s, copy $k: current $i A is not positive" }
            lappend vals [expr {1e6*$i}]
        }
        lappend out $vals
    }
    return $out
}

# Mean, sigma (n - 1, as signoff's sigma/mean statistic), sigma/mean, least and greatest
proc ss::mc_stats {vals} {
    set n [llength $vals]
    if {$n < 2} { error "mc_stats: fewer than two samples" }
    set s 0.0
    foreach v $vals { set s [expr {$s + $v}] }
    set mean [expr {$s/$n}]
    set q 0.0
    foreach v $vals { set q [expr {$q + ($v - $mean)**2}] }
    set sig [expr {sqrt($q/($n - 1))}]
    set sorted [lsort -real $vals]
    return [dict create n $n mean $mean sigma $sig sigrel [expr {$sig/$mean}] lo [lindex $sorted 0] hi [lindex $sorted end]]
}

# The model's error in percent of the Monte Carlo figure
proc ss::err_pct {model mc} {
    if {$mc <= 0} { error "err_pct: Monte Carlo figure $mc is not positive" }
    return [expr {100.0*abs($model - $mc)/$mc}]
}

proc ss::signoff_env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { error "$name is not set: run as signoff's command bench" }
    return $::env($name)
}

proc ss::mc_main {argv} {
    variable DECK; variable WORK; variable HEADER
    set n 200
    set neighbours {}
    while {[llength $argv]} {
        set argv [lassign $argv a v]
        switch -- $a {
            --samples   { set n $v }
            --neighbour { lappend neighbours $v }
            default     { error "unknown option '$a' (--samples N, --neighbour WPG,LPG,WPD,LPD)" }
        }
        if {$v eq ""} { error "$a needs a value" }
    }
    if {![string is integer -strict $n] || $n < 2} { error "--samples: bad count '$n'" }
    selftest

    # the run: signoff's corner, header with mismatch, and the bitcell as netlisted
    set header [signoff_env SIGNOFF_HEADER]
    set WORK [signoff_env SIGNOFF_DIR]
    set corner [signoff_env SIGNOFF_CORNER]
    set vdd [signoff_env SIGNOFF_VLOW]
    set temp [signoff_env SIGNOFF_TEMP]
    set seed [signoff_env SIGNOFF_SEED]
    set fh [open $header]; set htext [read $fh]; close $fh
    if {![regexp -line {^\.param\s+MC_MM_SWITCH\s*=\s*1\s*$} $htext]} {
        error "$header has the mismatch models off: the row needs samples, which turn them on"
    }

    # the stacks: the pick (the bitcell's) and its neighbours
    set names [list pick]
    set stacks [list [netlist_stack [signoff_env SIGNOFF_NETLIST]]]
    set i 0
    foreach nb $neighbours {
        set st [split $nb ,]
        if {[llength $st] != 4} { error "--neighbour wants WPG,LPG,WPD,LPD, not '$nb'" }
        check_numbers --neighbour $st
        lappend names nb[incr i]
        lappend stacks $st
    }

    # the model, nominal devices through the same header
    set HEADER $header
    set ms [evaluate $stacks $corner $vdd $temp]

    # Monte Carlo
    set deck [mc_deck $header [deck_subckt $DECK] $stacks $n]
    run_ngspice mc $deck
    set values [mc_values [file join $WORK mc_op.raw] [llength $stacks] $n]

    # table, figures and the plot's data
    set run [format "row model_vs_mc (signoff), %s, vlow %.2f V, %s C, seed %s, %d samples a stack, %s UTC" \
        $corner $vdd $temp $seed $n [clock format [clock seconds] -format "%Y-%m-%d %H:%M" -gmt 1]]
    puts "Model against Monte Carlo ($run)"
    puts [format "%-5s %-22s %6s %8s %8s %8s %7s %7s %7s" stack "RPG / RPD (um)" ratio I_mod_uA I_mc_uA model_% mc_% se_% err_%]
    set dat [open [file join $WORK model_vs_mc.dat] w]
    puts $dat "# run: $run"
    puts $dat "# name wpg lpg wpd lpd ratio iread_ua model_pct mc_pct mc_se_pct err_pct"
    set worst 0.0
    set figures {}
    foreach name $names st $stacks m $ms vals $values {
        lassign $st wpg lpg wpd lpd
        set mc [mc_stats $vals]
        set model [expr {100*[dict get $m sigrel]}]
        set mcpct [expr {100*[dict get $mc sigrel]}]
        # standard error of a sample sigma
        set se [expr {$mcpct/sqrt(2.0*($n - 1))}]
        set err [err_pct $model $mcpct]
        set worst [expr {max($worst, $err)}]
        puts [format "%-5s %-22s %6.3f %8.2f %8.2f %8.3f %7.3f %7.3f %7.2f" $name \
            [format "%.2f/%.2f %.2f/%.2f" $wpg $lpg $wpd $lpd] \
            [dict get $m ratio] [expr {1e6*[dict get $m iread_sim]}] [dict get $mc mean] $model $mcpct $se $err]
        puts $dat [format "%s %s %s %s %s %.4f %.3f %.4f %.4f %.4f %.3f" $name $wpg $lpg $wpd $lpd \
            [dict get $m ratio] [dict get $mc mean] $model $mcpct $se $err]
        lappend figures [format "model_pct_%s = %.4f" $name $model] [format "mc_pct_%s = %.4f" $name $mcpct]
    }
    close $dat
    puts [join $figures \n]
    puts [format "worst_err_pct = %.3f" $worst]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {ss::mc_main $argv} err]} {
        puts stderr "stack_mc: $err"
        exit 1
    }
}
