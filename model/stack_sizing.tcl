#!/usr/bin/env tclsh
# BAUM read-stack sizing: the sweep at constant Iread, the pick within the cell's budgets, and its plots.

source [file join [file dirname [file normalize [info script]]] stack_devices.tcl]

namespace eval ss {
    # ---- Budgets (BAUM architecture, sections 3 and 5) and the estimates that turn sizes into them.
    variable AREA_MAX    15.0      ;# um2, bitcell under logic rules
    variable CRBL_MAX    20e-15    ;# F, read bitline of one column (design review DR12)
    variable LEAK_MAX    4e-9      ;# A per cell at ff, 70 C, 1.35 V
    variable NCELL       16        ;# cells on one read bitline
    variable C_WIRE      8.3e-15   ;# F, 42 um of bitline at 0.2 fF/um (project footprint estimate)
    variable C_PERIPH    2.0e-15   ;# F, estimate: blpre's pfet drain and the sense inverter's gate on rbl
    # Area estimate, not a layout: cells 2.6 um along the bitline (project footprint); along the wordline the 6T
    # core of minimum devices under logic rules (ndiff 0.42, ndiff to n-well 0.34, n-well over pdiff 0.18, pdiff
    # 0.42, pdiff spacing 0.27, mirrored: 3.125 um) plus 0.4 um for the cross-coupling's poly contacts, then the
    # read stack's diffusion: 0.27 spacing + its wider device + half a spacing to the next cell. The stack's own
    # length (three 0.29 um contacted or shared diffusions, L_PG, L_PD, 0.27 spacing) must fit the 2.6 um pitch.
    variable PITCH_BL    2.6
    variable X_CORE      3.525
    variable DIFF_SP     0.27
    variable SD_LEN      0.29
    # Access budget (section 5): RWL to rdone 2.6 ns in LOW at ss, 1.25 V. The replica must come late enough by
    # the replica rule (section 3); its factor is taken with: latch setup m = 0.1, s = 0.07 at 1.25 V ss (above
    # the 6 % limit at tt), Nr = 4 replica cells, sigma_trip = 15 mV, trip at 0.5 vdd; 0.4 ns of the 2.6 ns go to
    # the replica wordline's edge and rdet's inverter and buffer. C_rbl at its 20 fF limit. These are this
    # script's assumptions for blocks owned elsewhere; --iread overrides the result.
    variable T_RWL_RDONE 2.6e-9
    variable T_FIXED     0.4e-9
    variable M_SETUP     0.1
    variable S_LOW       0.07
    variable N_R         4
    variable SIG_TRIP    0.015
    variable TRIP_FRAC   0.5
    variable V_ACCESS    1.25      ;# V, LOW at ss
    variable GRID   0.01            ;# um, sizes are snapped to this
}

# ===================================================================================== budgets
# Replica rule (architecture, section 3): C_rep/Nr >= k C_rbl, k = (1+m)(1+4s/sqrt(Nr))/(1-4s-4 sqrt2 sigma_trip/dV)
proc ss::replica_factor {m s nr sigtrip dv} {
    set den [expr {1.0 - 4.0*$s - 4.0*sqrt(2.0)*$sigtrip/$dv}]
    if {$den <= 0} { error "replica_factor: margins exceed the swing" }
    return [expr {(1.0 + $m)*(1.0 + 4.0*$s/sqrt($nr))/$den}]
}

# The read current a nominal cell needs so that the replica, k times later than the cell's own bitline
# reaching the trip, still makes rdone within the budget: Iread >= k C_rbl dV / (t_budget - t_fixed).
proc ss::iread_needed {k crbl dv tbudget tfixed} {
    if {$tbudget <= $tfixed} { error "iread_needed: no time left" }
    return [expr {$k*$crbl*$dv/($tbudget - $tfixed)}]
}

proc ss::access_need {} {
    variable M_SETUP; variable S_LOW; variable N_R; variable SIG_TRIP; variable TRIP_FRAC; variable V_ACCESS
    variable CRBL_MAX; variable T_RWL_RDONE; variable T_FIXED
    set dv [expr {(1.0 - $TRIP_FRAC)*$V_ACCESS}]
    set k [replica_factor $M_SETUP $S_LOW $N_R $SIG_TRIP $dv]
    return [list [iread_needed $k $CRBL_MAX $dv $T_RWL_RDONE $T_FIXED] $k $dv]
}

proc ss::stack_length {lpg lpd} {
    variable SD_LEN; variable DIFF_SP
    return [expr {3*$SD_LEN + $lpg + $lpd + $DIFF_SP}]
}

# Cell area estimate (um2), see the constants above; the stack must fit the bitline pitch.
proc ss::cell_area {wpg lpg wpd lpd} {
    variable PITCH_BL; variable X_CORE; variable DIFF_SP
    return [expr {$PITCH_BL*($X_CORE + 1.5*$DIFF_SP + max($wpg, $wpd))}]
}

proc ss::c_rbl {cd} {
    variable NCELL; variable C_WIRE; variable C_PERIPH
    return [expr {$NCELL*$cd + $C_WIRE + $C_PERIPH}]
}

# Area, stack length and C_rbl estimates of each evaluated stack
proc ss::with_budgets {ms} {
    lmap m $ms {
        dict set m crbl [c_rbl [dict get $m cd]]
        dict set m area [cell_area [dict get $m wpg] [dict get $m lpg] [dict get $m wpd] [dict get $m lpd]]
        dict set m length [stack_length [dict get $m lpg] [dict get $m lpd]]
        set m
    }
}


# Leakage at ff, 70 C, 1.35 V: the bitcell as netlisted (build/bitcell.spice), both data states, minus its own
# read stack, plus each candidate stack in the same state (rwl low, rbl at vdd). Returns {cell_leak_list ref}.
proc ss::leakages {stacks refstack} {
    variable ROOT
    set vdd 1.35
    set net [file join $ROOT build bitcell.spice]
    set d "* stack_sigma: leakage at ff 70 C $vdd V\n[spice_header ff 70].param vdd=$vdd\n.include $net\n"
    foreach st {1 0} {
        set vq [expr {$st ? $vdd : 0}]; set vqb [expr {$st ? 0 : $vdd}]
        append d "vdd$st d$st 0 {vdd}\nvw$st w$st 0 {vdd}\nvwb$st wb$st 0 {vdd}\nvr$st r$st 0 {vdd}\nvss$st s$st 0 0\n"
        append d "xc$st w$st wb$st r$st 0 0 q$st qb$st d$st s$st bitcell\n.nodeset v(q$st)=$vq v(qb$st)=$vqb\n"
    }
    set all [concat [list $refstack] $stacks]
    set n 0
    foreach stk $all {
        lassign $stk wpg lpg wpd lpd
        # q high: the pull-down on, rx near vss; q low: both off, rx floats
        append d "vh_$n dd bh_$n 0\n" [nfet ph_$n bh_$n 0 xh_$n $wpg $lpg] [nfet dh_$n xh_$n dd 0 $wpd $lpd]
        append d "vl_$n dd bl_$n 0\n" [nfet pl_$n bl_$n 0 xl_$n $wpg $lpg] [nfet dl_$n xl_$n 0 0 $wpd $lpd]
        incr n
    }
    append d "vdd dd 0 {vdd}\n.control\nset num_threads=1\nset filetype=ascii\nop\nwrite leak.raw\n.endc\n.end\n"
    run_ngspice leak $d
    set op [read_raw [file join $::ss::WORK leak.raw]]
    foreach st {1 0} {
        set q [lindex [dict get $op v(q$st)] 0]
        if {($st && $q < 0.9*$vdd) || (!$st && $q > 0.1*$vdd)} { error "leakages: the bitcell did not hold q=$st (v(q) $q)" }
        set cell($st) [expr {abs([lindex [dict get $op i(vss$st)] 0])}]
    }
    set ref(1) [expr {abs([lindex [dict get $op i(vh_0)] 0])}]
    set ref(0) [expr {abs([lindex [dict get $op i(vl_0)] 0])}]
    set out {}
    for {set i 1} {$i < $n} {incr i} {
        set h [expr {$cell(1) - $ref(1) + abs([lindex [dict get $op i(vh_$i)] 0])}]
        set l [expr {$cell(0) - $ref(0) + abs([lindex [dict get $op i(vl_$i)] 0])}]
        lappend out [expr {max($h, $l)}]
    }
    return [list $out [expr {max($cell(1), $cell(0))}]]
}


# ===================================================================================== reports
proc ss::print_one {m corner vdd temp} {
    set f {%-34s %s}
    puts [format $f "stack (W/L um)" [format "RPG %.2f/%.2f, RPD %.2f/%.2f, (W/L)_PD/(W/L)_PG = %.3f" \
        [dict get $m wpg] [dict get $m lpg] [dict get $m wpd] [dict get $m lpd] [dict get $m ratio]]]
    puts [format $f "pass gate fit (source at Vread)" [format "K = %.4g A/V^a, a_sat = %.3f, VTH,sat = %.1f mV, eta = %.3f, rms %.2f %%" \
        [dict get $m K_pg] [dict get $m a_sat] [expr {1e3*[dict get $m vth_pg]}] [dict get $m eta] [expr {100*[dict get $m rms_pg]}]]]
    puts [format $f "pull-down fit (linear)" [format "K = %.4g A/V^(a+1), a_lin = %.3f, VTH,lin = %.1f mV, rms %.2f %%" \
        [dict get $m K_pd] [dict get $m a_lin] [expr {1e3*[dict get $m vth_pd]}] [expr {100*[dict get $m rms_pd]}]]]
    puts [format $f "Vread, Iread (model)" [format "%.1f mV, %.2f uA" [expr {1e3*[dict get $m vread]}] [expr {1e6*[dict get $m iread]}]]]
    puts [format $f "Vread, Iread (stack DC, ngspice)" [format "%.1f mV, %.2f uA" [expr {1e3*[dict get $m vread_sim]}] [expr {1e6*[dict get $m iread_sim]}]]]
    puts [format $f "overdrives PG, PD" [format "%.1f mV, %.1f mV" [expr {1e3*[dict get $m vov_pg]}] [expr {1e3*[dict get $m vov_pd]}]]]
    puts [format $f "s, a, b, c (1/V)" [format "%.3f, %.3f, %.3f, %.3f" [dict get $m s] [dict get $m a] [dict get $m b] [dict get $m c]]]
    puts [format $f "beta = b/a" [format "%.3f" [dict get $m beta]]]
    puts [format $f "A, B (1/V), model" [format "%.3f, %.3f" [dict get $m A] [dict get $m B]]]
    puts [format $f "A, B (1/V), stack gate offsets" [format "%.3f, %.3f" [dict get $m A_fd] [dict get $m B_fd]]]
    puts [format $f "sigma_VTH PG, PD (kit)" [format "%.1f mV, %.1f mV" [expr {1e3*[dict get $m sig_pg]}] [expr {1e3*[dict get $m sig_pd]}]]]
    puts [format $f "sigma_VTH,eff (eq. 1)" [format "%.1f mV" [expr {1e3*[dict get $m sigvth_eff]}]]]
    puts [format $f "sigma(Iread)/Iread, model" [format "%.2f %%" [expr {100*[dict get $m sigrel]}]]]
    puts [format $f "  same with the offset A, B" [format "%.2f %%" [expr {100*[dict get $m sigrel_fd]}]]]
    puts [format $f "RPG drain C, C_rbl (estimate)" [format "%.3f fF, %.1f fF" [expr {1e15*[dict get $m cd]}] [expr {1e15*[dict get $m crbl]}]]]
    puts [format $f "cell area (estimate)" [format "%.2f um2" [dict get $m area]]]
}

proc ss::sweep {corner vdd temp itarget pngfile} {
    variable GRID; variable AREA_MAX; variable CRBL_MAX; variable LEAK_MAX; variable PITCH_BL; variable ROOT
    # L_PG is swept too: with L_PG held at 0.15 um and both widths at least 0.42 um, a 20 uA stack exists only
    # for ratios up to about 0.2 with L_PD of 1 um or more (the first sweep's fault, in the note on the model's body effect).
    set lpgs   {0.15 0.2 0.25 0.35 0.5}
    set lpds   {0.15 0.2 0.25 0.35 0.5 0.7 1.0}
    set ratios {0.15 0.2 0.25 0.3 0.4 0.5 0.6 0.7 0.85 1.0 1.25 1.5 2.0}
    # constant Iread: at each (L_PG, L_PD, ratio) the stack's current is nearly proportional to the common width
    # scale, so W_PG comes from the current at the least legal widths and one secant step, each an ngspice run
    # of all the stacks; both widths snapped to the grid.
    set combos {}; set skipped {}
    foreach lpg $lpgs {
        foreach lpd $lpds {
            if {[stack_length $lpg $lpd] > $PITCH_BL} { lappend skipped [list $lpg $lpd * "stack longer than the pitch"]; continue }
            foreach r $ratios {
                set w0 [expr {max(0.42, 0.42*$lpg/($r*$lpd))}]
                lappend combos [list $lpg $lpd $r $w0]
            }
        }
    }
    set wpd_of [list apply {{r w lpg lpd} { expr {$r*$w*$lpd/$lpg} }}]
    set i0s [stack_currents [lmap c $combos { lassign $c lpg lpd r w; list $w $lpg [{*}$wpd_of $r $w $lpg $lpd] $lpd }] \
        $corner $vdd $temp grid0]
    set live {}
    foreach c $combos i0 $i0s {
        lassign $c lpg lpd r w0
        if {$i0 > 1.02*$itarget} { lappend skipped [list $lpg $lpd $r "above the Iread target at the least widths"]; continue }
        set w1 [expr {max($w0, $w0*$itarget/$i0)}]
        if {[{*}$wpd_of $r $w1 $lpg $lpd] > 12} { lappend skipped [list $lpg $lpd $r "pull-down wider than 12 um"]; continue }
        lappend live [list $lpg $lpd $r $w0 $i0 $w1]
    }
    set i1s [stack_currents [lmap c $live { lassign $c lpg lpd r w0 i0 w; list $w $lpg [{*}$wpd_of $r $w $lpg $lpd] $lpd }] \
        $corner $vdd $temp grid1]
    set cands {}
    foreach c $live i1 $i1s {
        lassign $c lpg lpd r w0 i0 w1
        set w [expr {abs($i1 - $i0) > 1e-12 ? max($w0, $w0 + ($itarget - $i0)*($w1 - $w0)/($i1 - $i0)) : $w1}]
        set wpg [expr {$GRID*round($w/$GRID)}]
        set wpd [expr {$GRID*round($r*$wpg*$lpd/$lpg/$GRID)}]
        if {$wpg < 0.42 || $wpd < 0.42} { lappend skipped [list $lpg $lpd $r "below minimum width"]; continue }
        lappend cands [list [format %.2f $wpg] $lpg [format %.2f $wpd] $lpd]
    }
    set cands [lsort -unique $cands]
    # pass 2: the model at each candidate; the budgets' corners
    set ms [with_budgets [evaluate $cands $corner $vdd $temp]]
    lassign [access_need] ineed k dv
    set iss0 [stack_currents $cands ss $::ss::V_ACCESS 0 ss0]
    set iss70 [stack_currents $cands ss $::ss::V_ACCESS 70 ss70]
    lassign [leakages $cands [netlist_stack [file join $ROOT build bitcell.spice]]] leaks cellref
    set rows {}
    foreach m $ms i0 $iss0 i70 $iss70 lk $leaks {
        set why {}
        if {[dict get $m area] > $AREA_MAX} { lappend why area }
        if {[dict get $m length] > $PITCH_BL} { lappend why pitch }
        if {[dict get $m crbl] > $CRBL_MAX} { lappend why C_rbl }
        if {$lk > $LEAK_MAX} { lappend why leakage }
        if {min($i0, $i70) < $ineed} { lappend why access }
        dict set m iss [expr {min($i0, $i70)}]
        dict set m leak $lk
        dict set m fails $why
        lappend rows $m
    }
    set rows [lsort -command {apply {{x y} {
        set c [expr {[dict get $x lpg] - [dict get $y lpg]}]
        if {$c == 0} { set c [expr {[dict get $x lpd] - [dict get $y lpd]}] }
        if {$c == 0} { set c [expr {[dict get $x ratio] - [dict get $y ratio]}] }
        expr {$c < 0 ? -1 : $c > 0 ? 1 : 0}
    }}} $rows]
    puts [format "Sweep at %s, %.2f V: constant nominal Iread %.2f uA; L_PG %s um" $corner $vdd [expr {1e6*$itarget}] [join $lpgs ", "]]
    puts [format "Budgets: area <= %.0f um2, C_rbl <= %.0f fF, leakage <= %.0f nA (ff 70 C 1.35 V), Iread >= %.2f uA at ss %.2f V 0 and 70 C" \
        $AREA_MAX [expr {1e15*$CRBL_MAX}] [expr {1e9*$LEAK_MAX}] [expr {1e6*$ineed}] $::ss::V_ACCESS]
    puts [format "%5s %5s %6s %5s %5s %6s %7s %7s %6s %6s %6s %6s %7s %7s %6s %6s %5s %6s %s" \
        L_PG L_PD ratio W_PG W_PD Vr_mV I_mod I_sim beta A B sigPD s/I_% fd_% Crbl area leak I_ss fails]
    set best ""
    foreach m $rows {
        puts [format "%5.2f %5.2f %6.3f %5.2f %5.2f %6.1f %7.2f %7.2f %6.3f %6.2f %6.2f %6.1f %7.3f %7.3f %6.1f %6.2f %5.2f %6.2f %s" \
            [dict get $m lpg] [dict get $m lpd] [dict get $m ratio] [dict get $m wpg] [dict get $m wpd] [expr {1e3*[dict get $m vread]}] \
            [expr {1e6*[dict get $m iread]}] [expr {1e6*[dict get $m iread_sim]}] [dict get $m beta] [dict get $m A] [dict get $m B] \
            [expr {1e3*[dict get $m sig_pd]}] [expr {100*[dict get $m sigrel]}] [expr {100*[dict get $m sigrel_fd]}] \
            [expr {1e15*[dict get $m crbl]}] [dict get $m area] [expr {1e9*[dict get $m leak]}] [expr {1e6*[dict get $m iss]}] \
            [expr {[llength [dict get $m fails]] ? [join [dict get $m fails] ,] : "-"}]]
        if {![llength [dict get $m fails]] && ($best eq "" || [dict get $m sigrel] < [dict get $best sigrel])} { set best $m }
    }
    # the skipped sizes, counted by reason (one line each would be some 400 lines)
    set why [dict create]
    foreach s $skipped { dict lappend why [lindex $s 3] [lrange $s 0 2] }
    dict for {r l} $why { puts [format "skipped %3d (L_PG, L_PD, ratio) sets: %s" [llength $l] $r] }
    puts [format "ref. bitcell leakage (as netlisted, worst state) %.3f nA" [expr {1e9*$cellref}]]
    if {$best eq ""} { error "sweep: no stack meets every budget" }
    puts "\nPick (least model sigma/I within the budgets):"
    print_one $best $corner $vdd $temp
    if {$pngfile ne ""} { plot $rows $best $pngfile $corner $vdd $itarget }
    return [list $best $rows]
}

proc ss::plot {rows best png corner vdd itarget} {
    variable WORK
    need_gnuplot
    set dat [file join $WORK sweep.dat]
    set fh [open $dat w]
    set pairs [lsort -unique [lmap m $rows {list [dict get $m lpg] [dict get $m lpd]}]]
    set plots {}
    set idx 0
    foreach pr $pairs {
        lassign $pr g l
        puts $fh "# L_PG $g L_PD $l"
        foreach m $rows {
            if {[dict get $m lpg] == $g && [dict get $m lpd] == $l} {
                puts $fh "[dict get $m ratio] [expr {100*[dict get $m sigrel]}] [expr {[llength [dict get $m fails]] ? 0 : 1}]"
            }
        }
        puts $fh "\n"
        lappend plots "'$dat' index $idx using 1:2 with linespoints lw 2 title '$g / $l'"
        incr idx
    }
    close $fh
    set gp [file join $WORK sweep.gp]
    set fh [open $gp w]
    puts $fh "set terminal png size 720,480 font ',10'"
    puts $fh "set output '[file normalize $png]'"
    puts $fh "set logscale x"
    puts $fh "set xlabel '(W/L)_{PD} / (W/L)_{PG}'"
    puts $fh "set ylabel 'sigma(Iread)/Iread (%)'"
    puts $fh [format "set title \"BAUM read stack, model (effective stack variability), %s %.2f V, Iread %.1f uA\\n%s\" noenhanced" \
        $corner $vdd [expr {1e6*$itarget}] "make sizing: [run_label $itarget]"]
    puts $fh "set grid"
    puts $fh "set key outside right title 'L_{PG} / L_{PD} (um)'"
    puts $fh [format "set label 1 'pick' at %g,%g point pt 7 ps 2 offset 1,1" [dict get $best ratio] [expr {100*[dict get $best sigrel]}]]
    puts $fh "plot [join $plots {, }]"
    close $fh
    gnuplot $gp $png
}

proc ss::need_gnuplot {} {
    if {[auto_execok gnuplot] eq ""} { error "gnuplot is not installed (apt-get install -y gnuplot-nox)" }
}

# Runs a gnuplot script that writes png, which must then exist and stay small enough to commit
proc ss::gnuplot {gp png} {
    exec gnuplot $gp
    if {![file exists $png] || [file size $png] == 0} { error "gnuplot wrote no $png" }
    if {[file size $png] > 100000} { error "$png is [file size $png] bytes, over the 100 kB a committed plot may take" }
    puts "plot: $png ([file size $png] bytes)"
}

# The run that makes a plot, for its title
proc ss::run_label {itarget} {
    format "tclsh model/stack_sizing.tcl --sweep --iread %.0f, %s UTC" [expr {1e6*$itarget}] \
        [clock format [clock seconds] -format "%Y-%m-%d %H:%M" -gmt 1]
}

# The model_vs_mc row's data file: a "# run:" line, then name wpg lpg wpd lpd ratio iread_ua model_pct mc_pct
# mc_se_pct err_pct for each stack. Returns {run rows}.
proc ss::read_mc_data {path} {
    if {![file readable $path]} { error "no Monte Carlo data $path (make curves-sigma runs the model_vs_mc row first)" }
    set fh [open $path]; set lines [split [read $fh] \n]; close $fh
    set run ""; set rows {}
    foreach line $lines {
        if {[regexp {^# run: (.*)$} $line -> run]} continue
        if {[string match #* $line] || [string trim $line] eq ""} continue
        set f [regexp -all -inline {\S+} $line]
        if {[llength $f] != 11} { error "$path: not 11 fields: '$line'" }
        check_numbers $path [lrange $f 1 end]
        lappend rows [dict create name [lindex $f 0] ratio [lindex $f 5] model [lindex $f 7] mc [lindex $f 8] \
            se [lindex $f 9] err [lindex $f 10]]
    }
    if {$run eq "" || ![llength $rows]} { error "$path: no run line or no stack" }
    return [list $run $rows]
}

# The datasheet's curve: the model's line at the pick's lengths, with the Monte Carlo points of the model_vs_mc row
proc ss::plot_mc {rows best data png corner vdd itarget} {
    variable WORK
    need_gnuplot
    lassign [read_mc_data $data] run mcrows
    set lpg [dict get $best lpg]; set lpd [dict get $best lpd]
    set line [lsort -real -index 0 [lmap m $rows {
        if {[dict get $m lpg] != $lpg || [dict get $m lpd] != $lpd} continue
        list [dict get $m ratio] [expr {100*[dict get $m sigrel]}]
    }]]
    file mkdir $WORK
    set dat [file join $WORK sweep_mc.dat]
    set fh [open $dat w]
    puts $fh "# model, L_PG $lpg L_PD $lpd"
    foreach p $line { puts $fh [join $p " "] }
    puts $fh "\n\n# Monte Carlo: ratio model_pct mc_pct mc_se_pct"
    foreach r $mcrows { puts $fh "[dict get $r ratio] [dict get $r model] [dict get $r mc] [dict get $r se]" }
    close $fh

    set gp [file join $WORK sweep_mc.gp]
    set fh [open $gp w]
    puts $fh "set terminal png size 800,500 font ',10'"
    puts $fh "set output '[file normalize $png]'"
    puts $fh "set xlabel '(W/L)_{PD} / (W/L)_{PG}'"
    puts $fh "set ylabel 'sigma(Iread)/Iread (%)'"
    puts $fh [format "set title \"BAUM read stack at L_PG %.2f um, L_PD %.2f um, %s %.2f V, Iread %.1f uA (kit devices, schematic)\\nmodel: %s\\nMonte Carlo: %s\" noenhanced font ',9'" \
        $lpg $lpd $corner $vdd [expr {1e6*$itarget}] "make curves-sigma: [run_label $itarget]" $run]
    puts $fh "set grid"
    puts $fh "set key top left"
    puts $fh [format "set label 1 'pick' at %g,%g offset 1,-1.5" [dict get $best ratio] [expr {100*[dict get $best sigrel]}]]
    puts $fh "plot '$dat' index 0 using 1:2 with lines lw 2 title 'model, constant Iread', \\"
    puts $fh "     '$dat' index 1 using 1:2 with points pt 6 ps 1.5 lc rgb 'black' title 'model at the Monte Carlo stacks', \\"
    puts $fh "     '$dat' index 1 using 1:3:4 with yerrorbars pt 7 ps 1.2 lc rgb 'red' title 'Monte Carlo (+-1 standard error of sigma)'"
    close $fh
    gnuplot $gp $png
}

# ===================================================================================== main
proc ss::main {argv} {
    variable ROOT
    set opt [dict create corner tt vdd 1.3 temp "" stack "" sweep 0 png "" iread "" mc "" mc-png ""]
    while {[llength $argv]} {
        set argv [lassign $argv a]
        switch -- $a {
            --corner - --vdd - --temp - --stack - --png - --iread - --mc - --mc-png {
                if {![llength $argv]} { error "$a needs a value" }
                set argv [lassign $argv v]
                dict set opt [string range $a 2 end] $v
            }
            --sweep { dict set opt sweep 1 }
            --selftest { puts "selftest: review example A, B = [selftest] (1/V), expected -1.61 -0.77: passed"; return }
            default { error "unknown option '$a' (--corner --vdd --temp --stack --sweep --png --iread --mc --mc-png --selftest)" }
        }
    }
    selftest
    set corner [dict get $opt corner]; set vdd [dict get $opt vdd]
    if {![string is double -strict $vdd] || $vdd <= 0.5 || $vdd > 2.0} { error "--vdd: bad supply '$vdd'" }
    set temp [dict get $opt temp]
    if {$temp eq ""} { set temp [dict get $::ss::CORNERS $corner temp] }
    if {[dict get $opt png] ne "" || [dict get $opt mc-png] ne ""} { dict set opt sweep 1 }
    if {([dict get $opt mc] eq "") != ([dict get $opt mc-png] eq "")} { error "--mc and --mc-png go together" }
    set bitnet [file join $ROOT build bitcell.spice]
    set refstack [netlist_stack $bitnet]
    set rcnet [file join $ROOT build rcell.spice]
    if {[file readable $rcnet] && [netlist_stack $rcnet] ne $refstack} {
        puts "WARNING: the replica cell's read stack ([netlist_stack $rcnet]) differs from the bitcell's ($refstack)"
    }
    puts [format "BAUM read stack, effective-stack-variability model (Venugopalan et al., CICC 2013), %s, %.2f V, %s C" $corner $vdd $temp]
    puts [format "kit mismatch: nfet_01v8 %.3f mV um; sigma_VTH 0.42/0.15 = %.1f mV" [expr {1e3*[kit_mismatch_coeff]}] \
        [expr {1e3*[sigma_VTH [kit_mismatch_coeff] 0.42 0.15]}]]
    if {[dict get $opt sweep]} {
        if {[dict get $opt iread] ne ""} {
            set itarget [expr {1e-6*[dict get $opt iread]}]
            puts [format "Iread target: %.2f uA (given)" [expr {1e6*$itarget}]]
        } else {
            lassign [access_need] ineed k dv
            # scale the ss need to this corner by the bitcell's present stack, the worse of 0 and 70 C
            set ic [lindex [stack_currents [list $refstack] $corner $vdd $temp refc] 0]
            set i0 [lindex [stack_currents [list $refstack] ss $::ss::V_ACCESS 0 ref0] 0]
            set i70 [lindex [stack_currents [list $refstack] ss $::ss::V_ACCESS 70 ref70] 0]
            set rho [expr {$ic/min($i0, $i70)}]
            set itarget [expr {ceil(1e6*$ineed*$rho)*1e-6}]
            puts [format "Iread target: replica factor k = %.3f, dV = %.3f V, C_rbl %.0f fF, %.2f ns of %.2f ns -> Iread >= %.2f uA at ss %.2f V;" \
                $k $dv [expr {1e15*$::ss::CRBL_MAX}] [expr {1e9*($::ss::T_RWL_RDONE - $::ss::T_FIXED)}] [expr {1e9*$::ss::T_RWL_RDONE}] \
                [expr {1e6*$ineed}] $::ss::V_ACCESS]
            puts [format "  x %.3f (the present stack's %s %.2f V current over its ss 0/70 C least) -> %.0f uA nominal" \
                $rho $corner $vdd [expr {1e6*$itarget}]]
        }
        lassign [sweep $corner $vdd $temp $itarget [dict get $opt png]] best rows
        if {[dict get $opt mc-png] ne ""} {
            plot_mc $rows $best [dict get $opt mc] [dict get $opt mc-png] $corner $vdd $itarget
        }
        puts ""
    }
    if {[dict get $opt stack] ne ""} {
        set st [split [dict get $opt stack] ,]
        if {[llength $st] != 4} { error "--stack wants WPG,LPG,WPD,LPD" }
        check_numbers --stack $st
        puts "\nStack given by --stack:"
    } else {
        set st $refstack
        puts "\nThe bitcell's read stack (build/bitcell.spice):"
    }
    set m [lindex [with_budgets [evaluate [list $st] $corner $vdd $temp]] 0]
    print_one $m $corner $vdd $temp
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {ss::main $argv} err]} {
        puts stderr "stack_sizing: $err"
        exit 1
    }
}
