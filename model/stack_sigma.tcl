#!/usr/bin/env tclsh
# BAUM read-stack sizing by the effective-stack-variability model.
#
# Model: Venugopalan et al., "SRAM Read Current Variability and its Dependence on Transistor Statistics",
# IEEE CICC 2013, Table 1 and Sections II to IV; as planned in the BAUM architecture, section 4, with the
# design review's finding DR5 (the reference's beta is the ratio of the two devices' sensitivities to Vread,
# not the geometric size ratio, and the pass gate's body effect enters it).
#
#   Iread = K_PG (VDD - VTH,sat,PG - Vread)^a_sat = K_PD (VDD - VTH,lin,PD - Vread/2)^a_lin Vread   (Table 1)
#   VTH,sat,PG = VTH0 + eta Vread           (the pass gate's source sits at Vread: body effect and DIBL, fitted)
#   dI/I = A dVTH,PG + B dVTH,PD            (Table 1, linearised at the solved Vread)
#   sigma(Iread)/Iread = sqrt((A sigma_PG)^2 + (B sigma_PD)^2)                                      (eq. 1)
#
# Every parameter comes from ngspice DC runs of each device alone at the corner, made by this script; sigma_VTH
# from the kit's mismatch formula. The sweep holds the nominal Iread constant, sweeps (W/L)_PD/(W/L)_PG and L_PD,
# and picks the least sigma/I within the cell's area, leakage and C_rbl budgets.
#
# Usage: tclsh model/stack_sigma.tcl [--corner tt] [--vdd 1.3] [--temp C] [--stack WPG,LPG,WPD,LPD]
#                                    [--sweep] [--png FILE] [--iread UA] [--mc] [--selftest]
#   (no --sweep)  the model of one stack: the bitcell's (build/bitcell.spice) unless --stack names another
#   --sweep       the table at constant Iread and the pick;  --png FILE  also plots sigma/I against the ratio
#   --iread UA    the constant nominal Iread at the corner; default: from the access budget (proc iread_target)
#   --mc          runs `signoff sim signoff/baum.toml BENCH --samples 200` for read_stack (the bitcell) and every
#                 read_stack_nb* bench (neighbour sizes, kit devices) and prints each one's sigma/mean beside the
#                 model's sigma/I for the same stack
#   --selftest    only the coefficients' self-check (the second design review's case 6 example); every run does it
# Exits 1 on any failed ngspice or signoff run, any figure it can't read, or a self-check that fails.

namespace eval ss {
    variable ROOT [file dirname [file dirname [file normalize [info script]]]]
    variable KIT  [expr {[info exists ::env(PDK_ROOT)] ? "$::env(PDK_ROOT)/sky130A" : "/opt/pdk/sky130A"}]
    variable WORK [file join $ROOT build stack_sigma]

    # Corners as in the locked limits (snfp is the kit's "fs" section, fnsp its "sf": design review DR6).
    variable CORNERS {
        tt   {process tt temp 27 res nom  cap nom}
        ss   {process ss temp 0  res high cap high}
        ff   {process ff temp 70 res low  cap low}
        snfp {process fs temp 0  res high cap high}
        fnsp {process sf temp 70 res high cap high}
    }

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
    # Fit windows: +-0.15 V of gate voltage (about 3 sigma of a minimum nfet), +-0.05 V of Vread.
    variable WIN_G  0.15
    variable WIN_R  0.05
    variable DV_CHECK 0.010         ;# V, gate offset of the finite-difference check of A and B
    variable GRID   0.01            ;# um, sizes are snapped to this
}

# ===================================================================================== kit mismatch
# nfet_01v8 in the kit (libs.tech/combined/continuous/models_fet.spice, subcircuit sky130_fd_pr__nfet_01v8):
#   delvto = swx_vth*(0.008*8/l+0.992)*(0.035*7/w+0.965)*(0.001*56/(w*l)+0.999),
#   swx_vth = ... + sw_mm_vth0_sky130_fd_pr__nfet_01v8*AGAUSS(0,1,1)/sqrt(l*w*mult)
# with sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03 V um in models_global.spice. Only VTH carries mismatch.
set ss::FACTOR_EXPR {(0.008*8/l+0.992)*(0.035*7/w+0.965)*(0.001*56/(w*l)+0.999)}

proc ss::kit_mismatch_coeff {} {
    variable KIT
    variable FACTOR_EXPR
    set g [file join $KIT libs.tech combined continuous models_global.spice]
    set f [file join $KIT libs.tech combined continuous models_fet.spice]
    foreach p [list $g $f] { if {![file readable $p]} { error "kit file missing: $p" } }
    set fh [open $g]; set text [read $fh]; close $fh
    if {![regexp {sw_mm_vth0_sky130_fd_pr__nfet_01v8\s*=\s*([0-9.eE+-]+)} $text -> coeff]} {
        error "no nfet_01v8 mismatch coefficient in $g"
    }
    set fh [open $f]; set text [read $fh]; close $fh
    if {[string first "delvto = \{swx_vth*$FACTOR_EXPR\}" $text] < 0} {
        error "the kit's nfet_01v8 mismatch size factors differ from this script's ($FACTOR_EXPR)"
    }
    return $coeff
}

# sigma of VTH (V) for an nfet_01v8 of W, L in um; coeff in V um.
proc ss::sigma_vth {coeff w l} {
    foreach x [list $coeff $w $l] {
        if {![string is double -strict $x] || $x <= 0} { error "sigma_vth: bad argument '$x'" }
    }
    set size [expr {(0.008*8/$l+0.992)*(0.035*7/$w+0.965)*(0.001*56/($w*$l)+0.999)}]
    return [expr {$coeff/sqrt($w*$l)*$size}]
}

# ===================================================================================== Table 1
# Pass gate in saturation, its source at Vread; vth is VTH,sat,PG at that source voltage.
proc ss::iread_pg {K asat vth vdd vread} {
    set vov [expr {$vdd - $vth - $vread}]
    if {$vov <= 0} { return 0.0 }
    return [expr {$K*pow($vov, $asat)}]
}

# Pull-down in its linear region, drain at Vread, gate at VDD (q high).
proc ss::iread_pd {K alin vth vdd vread} {
    set vov [expr {$vdd - $vth - 0.5*$vread}]
    if {$vov <= 0 || $vread <= 0} { return 0.0 }
    return [expr {$K*pow($vov, $alin)*$vread}]
}

# The stack's Vread: both currents of Table 1 equal. pgcmd, called with a Vread, returns the pass gate's
# {K asat vth} there (vth = VTH0 + eta Vread); pd is {K alin vth}. Bisection on the current difference.
proc ss::solve_vread {pgcmd pd vdd} {
    lassign $pd Kd ad vd
    set lo 1e-4
    set hi [expr {$vdd - 1e-3}]
    for {set i 0} {$i < 100} {incr i} {
        set vr [expr {0.5*($lo + $hi)}]
        lassign [{*}$pgcmd $vr] Kg ag vg
        set diff [expr {[iread_pg $Kg $ag $vg $vdd $vr] - [iread_pd $Kd $ad $vd $vdd $vr]}]
        if {$diff > 0} { set lo $vr } else { set hi $vr }
    }
    set vr [expr {0.5*($lo + $hi)}]
    lassign [{*}$pgcmd $vr] Kg ag vg
    if {$vdd - $vg - $vr <= 0 || $vr < 2e-4 || $vr > $vdd - 2e-3} {
        error "solve_vread: no Vread where both devices conduct (Vread $vr V)"
    }
    return $vr
}

# Sensitivities of ln I at the solved Vread (Table 1's terms), with the pass gate's body effect put where it acts
# (the second design review's case 6):
#   a = a_sat (1 + eta) / Vov,PG          pass gate, -dlnI/dVread: its gate overdrive falls with Vread and its
#                                         VTH,sat rises with it (eta: body effect and DIBL, fitted), DR5's feedback
#   b = 1/Vread - a_lin / (2 Vov,PD)      pull-down, +dlnI/dVread (the drift term less the 0.5 Vread term of
#                                         (dI/I)_PD); not scaled by a or by Vov,PG/a_sat
#   c = a_lin / Vov,PD                    pull-down, -dlnI/dVTH,PD
# The pass gate's own VTH sensitivity is a_sat/Vov,PG = a/(1 + eta): eta moves VTH,sat with Vread, and leaves
# the weight of a VTH step of the device itself alone.
proc ss::sens_a {asat eta vovpg}  { return [expr {$asat*(1.0 + $eta)/$vovpg}] }
proc ss::sens_b {alin vread vovpd} { return [expr {1.0/$vread - $alin/(2.0*$vovpd)}] }
proc ss::sens_c {alin vovpd}      { return [expr {double($alin)/$vovpd}] }

# beta of Table 1: the ratio of the two devices' sensitivities to Vread (DR5), not (W/L)_PD/(W/L)_PG.
proc ss::beta_of {a b} { return [expr {double($b)/$a}] }

# Derivation. The pass gate (saturation, source at Vread):
#   dI/I = -(a_sat/Vov,PG) (dVTH,PG + (1 + eta) dVread) = -(a/(1 + eta)) dVTH,PG - a dVread
# the pull-down (linear, drain at Vread):
#   dI/I = -c dVTH,PD + b dVread
# One current flows through both, so the two changes are equal, which fixes
#   dVread = (c dVTH,PD - (a/(1 + eta)) dVTH,PG)/(a + b)
# and, put back into the pull-down's line,
#   dI/I = A dVTH,PG + B dVTH,PD,   A = -(a/(1 + eta)) b/(a + b),   B = -c a/(a + b)
# which is Table 1's (dI/I)_Tot with beta = b/a: A = -(a_sat/Vov,PG) beta/(1 + beta), B = -c/(1 + beta).
proc ss::coeff_A {a eta b} { return [expr {-($a/(1.0 + $eta))*$b/($a + $b)}] }
proc ss::coeff_B {a b c}   { return [expr {-$c*$a/($a + $b)}] }

# Self-check of the coefficients on the second design review's worked example (case 6): a_sat/Vov,PG = 3,
# eta = 0.2, b = 4.17, c = 1.67 give A = -1.61 and B = -0.77 (1/V); and the two devices' lines of the derivation,
# solved for dVread, give the same dI/I as A and B. Runs before every use of the model; errors on a mismatch.
proc ss::selftest {} {
    set eta 0.2
    set a [expr {3.0*(1.0 + $eta)}]
    set A [coeff_A $a $eta 4.17]
    set B [coeff_B $a 4.17 1.67]
    set got [format "%.2f %.2f" $A $B]
    if {$got ne "-1.61 -0.77"} { error "selftest: the review's example gives A, B = $got, not -1.61 -0.77" }
    # the same by elimination, for dVTH,PG = 1 mV alone and dVTH,PD = 1 mV alone
    foreach {dp dd} {1e-3 0 0 1e-3} {
        set dvr [expr {(1.67*$dd - 3.0*$dp)/($a + 4.17)}]
        set pg [expr {-3.0*($dp + (1.0 + $eta)*$dvr)}]
        set pd [expr {-1.67*$dd + 4.17*$dvr}]
        set lin [expr {$A*$dp + $B*$dd}]
        if {abs($pg - $pd) > 1e-12 || abs($lin - $pd) > 1e-12} {
            error "selftest: elimination gives dI/I $pg (pass gate), $pd (pull-down), coefficients $lin"
        }
    }
    return $got
}

# eq. (1)
proc ss::sigma_rel {A sigpg B sigpd} { return [expr {sqrt(pow($A*$sigpg, 2) + pow($B*$sigpd, 2))}] }

# eq. (1), right side: the single-transistor (effective stack) VTH sigma with the same sigma/I.
proc ss::sigma_vth_eff {sigrel asat vovpg} { return [expr {$sigrel*$vovpg/$asat}] }

# ===================================================================================== fits
proc ss::check_numbers {what args} {
    foreach list $args {
        foreach x $list {
            if {![string is double -strict $x] || $x != $x || abs($x) > 1e30} {
                error "$what: not a finite number: '$x'"
            }
        }
    }
}

# Least squares y = slope x + icpt; returns {slope icpt sse}.
proc ss::linreg {xs ys} {
    set n [llength $xs]
    if {$n < 2 || $n != [llength $ys]} { error "linreg: need two or more points in pairs" }
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]; set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x*$x}]; set sxy [expr {$sxy + $x*$y}]
    }
    set den [expr {$n*$sxx - $sx*$sx}]
    if {abs($den) < 1e-300} { error "linreg: all x equal" }
    set slope [expr {($n*$sxy - $sx*$sy)/$den}]
    set icpt [expr {($sy - $slope*$sx)/$n}]
    set sse 0.0
    foreach x $xs y $ys { set sse [expr {$sse + pow($y - $slope*$x - $icpt, 2)}] }
    return [list $slope $icpt $sse]
}

# y = K (u - vth)^a, fitted in ln y: for each vth a line of ln y on ln(u - vth), vth by a scan then a
# golden-section search. Returns a dict K vth a rms (rms of ln y, i.e. relative error).
proc ss::fit_power_law {us ys} {
    check_numbers fit_power_law $us $ys
    if {[llength $us] < 4 || [llength $us] != [llength $ys]} { error "fit_power_law: need 4 or more (u, y) pairs" }
    set lys {}
    foreach y $ys {
        if {$y <= 0} { error "fit_power_law: current not positive ($y)" }
        lappend lys [expr {log($y)}]
    }
    set umin [lindex [lsort -real $us] 0]
    set sse_at [list apply {{us lys vth} {
        set lx {}
        foreach u $us { lappend lx [expr {log($u - $vth)}] }
        return [lindex [ss::linreg $lx $lys] 2]
    }} $us $lys]
    set lo [expr {$umin - 1.5}]; set hi [expr {$umin - 0.002}]
    set best $lo; set bestv [{*}$sse_at $lo]
    set step [expr {($hi - $lo)/150.0}]
    for {set v $lo} {$v <= $hi} {set v [expr {$v + $step}]} {
        set e [{*}$sse_at $v]
        if {$e < $bestv} { set bestv $e; set best $v }
    }
    set a [expr {max($lo, $best - $step)}]; set b [expr {min($hi, $best + $step)}]
    set g [expr {(sqrt(5.0) - 1.0)/2.0}]
    for {set i 0} {$i < 60} {incr i} {
        set x1 [expr {$b - $g*($b - $a)}]; set x2 [expr {$a + $g*($b - $a)}]
        if {[{*}$sse_at $x1] < [{*}$sse_at $x2]} { set b $x2 } else { set a $x1 }
    }
    set vth [expr {0.5*($a + $b)}]
    set lx {}
    foreach u $us { lappend lx [expr {log($u - $vth)}] }
    lassign [linreg $lx $lys] slope icpt sse
    return [dict create K [expr {exp($icpt)}] vth $vth a $slope rms [expr {sqrt($sse/[llength $us])}]]
}

# Pass gate alone: drain at VDD, gate swept, source forced to each voltage of a grid. Data: dict vg (list),
# vs (list), i (flat, vg fastest). Its current at a source voltage between grid points: log-linear interpolation.
proc ss::pg_current_at {data ig vs} {
    set vsl [dict get $data vs]; set nvg [llength [dict get $data vg]]
    for {set k 0} {$k < [llength $vsl] - 1} {incr k} {
        set v0 [lindex $vsl $k]; set v1 [lindex $vsl $k+1]
        if {$v0 <= $vs && $vs <= $v1} {
            set i0 [lindex [dict get $data i] [expr {$k*$nvg + $ig}]]
            set i1 [lindex [dict get $data i] [expr {($k+1)*$nvg + $ig}]]
            set t [expr {($vs - $v0)/($v1 - $v0)}]
            return [expr {exp((1-$t)*log($i0) + $t*log($i1))}]
        }
    }
    error "pg_current_at: source voltage $vs V outside the swept range"
}

# The pass gate with its source at Vread: I = K (VGS - VTH,sat)^a_sat fitted over the gate window; then
# VTH,sat at the other source voltages within +-WIN_R is the threshold that makes this law (same K, a_sat) give
# the measured current at VG = VDD, and eta is its slope: VTH,sat = VTH,sat(Vread) + eta (VS - Vread). eta so
# holds the body effect and the drain-induced lowering (the drain stays at VDD as in the stack).
# Returns {K a_sat vth eta rms}.
proc ss::fit_pg {data vdd vr} {
    variable WIN_G; variable WIN_R
    set vgl [dict get $data vg]
    set us {}; set ys {}; set ivdd -1
    for {set ig 0} {$ig < [llength $vgl]} {incr ig} {
        set vg [lindex $vgl $ig]
        if {abs($vg - $vdd) < 1e-6} { set ivdd $ig }
        if {abs($vg - $vdd) > $WIN_G + 1e-9} continue
        lappend us [expr {$vg - $vr}]
        lappend ys [pg_current_at $data $ig $vr]
    }
    if {$ivdd < 0} { error "fit_pg: the gate sweep misses VDD" }
    set f [fit_power_law $us $ys]
    set K [dict get $f K]; set asat [dict get $f a]; set vth [dict get $f vth]
    set xs {}; set vths {}
    foreach vs [dict get $data vs] {
        if {abs($vs - $vr) > $WIN_R + 1e-9} continue
        set i [pg_current_at $data $ivdd $vs]
        lappend xs $vs
        lappend vths [expr {$vdd - $vs - pow($i/$K, 1.0/$asat)}]
    }
    if {[llength $xs] < 2} { error "fit_pg: fewer than two source voltages within [expr {$WIN_R}] V of Vread $vr V" }
    set eta [lindex [linreg $xs $vths] 0]
    return [list $K $asat $vth $eta [dict get $f rms]]
}

# Pull-down alone, source and body at vss, gate and drain swept: I = K (VGS - VTH,lin - VDS/2)^a_lin VDS over
# the gate window and VDS within +-WIN_R of Vread. Data: dict vg vd i (vg fastest).
proc ss::fit_pd {data vdd vr} {
    variable WIN_G
    variable WIN_R
    set vgs [dict get $data vg]; set nvg [llength $vgs]
    set us {}; set ys {}
    set id 0
    foreach vd [dict get $data vd] {
        if {abs($vd - $vr) <= $WIN_R + 1e-9 && $vd > 0} {
            for {set ig 0} {$ig < $nvg} {incr ig} {
                set vg [lindex $vgs $ig]
                if {abs($vg - $vdd) > $WIN_G + 1e-9} continue
                lappend us [expr {$vg - 0.5*$vd}]
                lappend ys [expr {[lindex [dict get $data i] [expr {$id*$nvg + $ig}]]/$vd}]
            }
        }
        incr id
    }
    if {[llength $us] < 4} { error "fit_pd: Vread $vr V outside the swept drain range" }
    return [fit_power_law $us $ys]
}

# The model of one stack from its devices' data: fits around Vread, solved Vread, linearisation, eq. (1).
# vr0 starts the fit windows (the stack's own DC solution). Returns a dict of every term.
proc ss::stack_model {pgdata pddata vdd vr0 sigpg sigpd} {
    set vr $vr0
    for {set it 0} {$it < 10} {incr it} {
        set pdf [fit_pd $pddata $vdd $vr]
        set pd [list [dict get $pdf K] [dict get $pdf a] [dict get $pdf vth]]
        lassign [fit_pg $pgdata $vdd $vr] Kg asat vthpg eta rmspg
        # VTH,sat,PG = VTH,sat(vr) + eta (Vread - vr) while solving Table 1 for Vread
        set pgcmd [list apply {{K a vth eta vr v} { list $K $a [expr {$vth + $eta*($v - $vr)}] }} $Kg $asat $vthpg $eta $vr]
        set vnew [solve_vread $pgcmd $pd $vdd]
        set done [expr {abs($vnew - $vr) < 0.001}]
        set vr $vnew
        if {$done} break
    }
    set pdf [fit_pd $pddata $vdd $vr]
    lassign [fit_pg $pgdata $vdd $vr] Kg asat vthpg eta rmspg
    set Kd [dict get $pdf K]; set alin [dict get $pdf a]; set vthpd [dict get $pdf vth]
    set vovpg [expr {$vdd - $vthpg - $vr}]
    set vovpd [expr {$vdd - $vthpd - 0.5*$vr}]
    set a [sens_a $asat $eta $vovpg]
    set s [expr {$a/(1.0 + $eta)}]
    set b [sens_b $alin $vr $vovpd]
    set c [sens_c $alin $vovpd]
    set beta [beta_of $a $b]
    set A [coeff_A $a $eta $b]
    set B [coeff_B $a $b $c]
    set rel [sigma_rel $A $sigpg $B $sigpd]
    return [dict create vread $vr iread [iread_pg $Kg $asat $vthpg $vdd $vr] \
        K_pg $Kg a_sat $asat vth_pg $vthpg eta $eta rms_pg $rmspg \
        K_pd $Kd a_lin $alin vth_pd $vthpd rms_pd [dict get $pdf rms] \
        vov_pg $vovpg vov_pd $vovpd s $s a $a b $b c $c beta $beta A $A B $B \
        sig_pg $sigpg sig_pd $sigpd sigrel $rel sigvth_eff [sigma_vth_eff $rel $asat $vovpg]]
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

# ===================================================================================== ngspice
proc ss::spice_header {corner temp} {
    variable CORNERS; variable KIT
    if {![dict exists $CORNERS $corner]} { error "unknown corner '$corner' (one of [dict keys $CORNERS])" }
    set c [dict get $CORNERS $corner]
    if {$temp eq ""} { set temp [dict get $c temp] }
    set d [file join $KIT libs.tech combined continuous]
    set h ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1\n"
    foreach f [list parameters_fet_[dict get $c process] parameters_res_[dict get $c res] \
                   parameters_cap_[dict get $c cap] models_global models_fet] {
        if {![file readable $d/$f.spice]} { error "kit file missing: $d/$f.spice" }
        append h ".include $d/$f.spice\n"
    }
    append h ".temp $temp\n"
    return $h
}

# Instance parameters as xschem netlists the bitcell's devices (nrd=0 nrs=0 sa=0 sb=0 sd=0): the kit's default
# nrd = nrs = 0.14/w adds series resistance and lowers a 0.6/0.15 pass gate's stack current by about 3.5 %.
proc ss::nfet {name d g s w l} {
    return "x$name $d $g $s 0 sky130_fd_pr__nfet_01v8 W=$w L=$l nf=1 ad='$w*0.29' as='$w*0.29' pd='2*($w+0.29)' ps='2*($w+0.29)' nrd=0 nrs=0 sa=0 sb=0 sd=0\n"
}

# Runs one deck in WORK; returns the log. Fails on a non-zero exit or an error line.
proc ss::run_ngspice {tag deck} {
    variable WORK
    file mkdir $WORK
    set sp [file join $WORK $tag.sp]
    set fh [open $sp w]; puts -nonewline $fh $deck; close $fh
    set log [file join $WORK $tag.log]
    set here [pwd]
    cd $WORK
    set rc [catch {exec ngspice -b $tag.sp > $tag.log 2>@1} msg]
    cd $here
    set fh [open $log]; set text [read $fh]; close $fh
    if {$rc || [regexp -line {^(Error|ERROR)[: ].*$} $text line]} {
        error "ngspice failed on $sp (see $log): [expr {[info exists line] ? $line : $msg}]"
    }
    return $text
}

# ngspice ASCII raw file -> dict: name -> list of values (one plot).
proc ss::read_raw {path} {
    if {![file readable $path]} { error "read_raw: no file $path" }
    set fh [open $path]; set lines [split [read $fh] \n]; close $fh
    set nv -1; set np -1; set names {}; set i 0; set n [llength $lines]
    while {$i < $n} {
        set l [lindex $lines $i]; incr i
        if {[regexp {^No\. Variables:\s*(\d+)} $l -> nv]} continue
        if {[regexp {^No\. Points:\s*(\d+)} $l -> np]} continue
        if {$l eq "Variables:"} {
            for {set k 0} {$k < $nv} {incr k} {
                set f [regexp -all -inline {\S+} [lindex $lines $i]]; incr i
                if {[llength $f] < 3 || [lindex $f 0] != $k} { error "read_raw: garbled variable list in $path" }
                lappend names [string tolower [lindex $f 1]]
            }
        }
        if {$l eq "Values:"} break
    }
    if {$nv < 1 || $np < 1 || [llength $names] != $nv} { error "read_raw: no header in $path" }
    set vals {}
    while {$i < $n} {
        set l [string trim [lindex $lines $i]]; incr i
        if {$l ne ""} { lappend vals {*}[regexp -all -inline {\S+} $l] }
    }
    if {[llength $vals] != $np*($nv + 1)} { error "read_raw: $path holds [llength $vals] numbers, not [expr {$np*($nv+1)}]" }
    set out [dict create]
    for {set p 0} {$p < $np} {incr p} {
        set base [expr {$p*($nv + 1)}]
        if {[lindex $vals $base] != $p} { error "read_raw: point $p out of order in $path" }
        for {set k 0} {$k < $nv} {incr k} { dict lappend out [lindex $names $k] [lindex $vals [expr {$base + 1 + $k}]] }
    }
    dict for {k v} $out { check_numbers "read_raw $path" [split [join $v ,] ,] }
    return $out
}

proc ss::frange {a b step} {
    set out {}
    set n [expr {int(round(($b - $a)/$step))}]
    for {set i 0} {$i <= $n} {incr i} { lappend out [format %.4f [expr {$a + $i*$step}]] }
    return $out
}

proc ss::key {w l} { return [format %.3f/%.3f $w $l] }
proc ss::tagof {w l} { return [string map {. p / _} [key $w $l]] }

# DC data of each distinct pass gate and pull-down of the stacks (list of {wpg lpg wpd lpd}) at the corner,
# the stacks' own DC solution, the finite-difference check of A and B (gate offsets), and the pass gates'
# drain capacitance with rwl low. Three ngspice runs; returns a dict.
proc ss::characterise {stacks corner vdd temp} {
    variable WIN_G; variable DV_CHECK
    set hdr [spice_header $corner $temp]
    set vgl [frange [expr {$vdd - $WIN_G - 0.05}] [expr {$vdd + $WIN_G + 0.05}] 0.01]
    set vsl [frange 0 0.65 0.025]
    set vdl [frange 0.01 0.65 0.01]
    set pgs [dict create]; set pds [dict create]
    foreach st $stacks {
        lassign $st wpg lpg wpd lpd
        dict set pgs [key $wpg $lpg] [list $wpg $lpg]
        dict set pds [key $wpd $lpd] [list $wpd $lpd]
    }
    # run 1: the stacks (nominal and gate-offset) and the pass gates' drain capacitance
    set d "* stack_sigma: stacks at $corner, $vdd V\n$hdr.param vdd=$vdd\nvdd dd 0 {vdd}\nvcb cb 0 dc {vdd/2} ac 1\n"
    set dv $DV_CHECK
    set n 0
    foreach st $stacks {
        lassign $st wpg lpg wpd lpd
        # nominal; PG VTH +dv (gate -dv); PG -dv; PD +dv; PD -dv
        foreach {sfx gpg gpd} [list n 0 0 gp -$dv 0 gm $dv 0 dp 0 -$dv dm 0 $dv] {
            append d "vs${sfx}_$n dd b${sfx}_$n 0\nvg${sfx}_$n g${sfx}_$n dd $gpg\nvq${sfx}_$n q${sfx}_$n dd $gpd\n"
            append d [nfet pg${sfx}_$n b${sfx}_$n g${sfx}_$n x${sfx}_$n $wpg $lpg]
            append d [nfet pd${sfx}_$n x${sfx}_$n q${sfx}_$n 0 $wpd $lpd]
        }
        incr n
    }
    dict for {k v} $pgs {
        set t [tagof {*}$v]
        append d "vc_$t cb c_$t 0\n" [nfet c_$t c_$t 0 0 {*}$v]
    }
    append d ".control\nset num_threads=1\nset filetype=ascii\nop\nwrite stacks_op.raw\nac lin 1 1e6 1e6\nwrite stacks_ac.raw\n.endc\n.end\n"
    run_ngspice stacks $d
    set op [read_raw [file join $::ss::WORK stacks_op.raw]]
    set ac [read_raw [file join $::ss::WORK stacks_ac.raw]]
    # run 2: pass gates alone, source forced
    set d "* stack_sigma: pass gates at $corner\n$hdr.param vdd=$vdd\nvdd dd 0 {vdd}\nvg g 0 {vdd}\nvs s 0 0\n"
    dict for {k v} $pgs {
        set t [tagof {*}$v]
        append d "va_$t dd d_$t 0\n" [nfet f_$t d_$t g s {*}$v]
    }
    append d ".control\nset num_threads=1\nset filetype=ascii\n"
    append d "dc vg [lindex $vgl 0] [lindex $vgl end] 0.01 vs [lindex $vsl 0] [lindex $vsl end] 0.025\nwrite pg_dc.raw\n.endc\n.end\n"
    run_ngspice pg $d
    set pgraw [read_raw [file join $::ss::WORK pg_dc.raw]]
    # run 3: pull-downs alone, gate and drain swept
    set d "* stack_sigma: pull-downs at $corner\n$hdr.param vdd=$vdd\nvg g 0 {vdd}\nvd dn 0 0.1\n"
    dict for {k v} $pds {
        set t [tagof {*}$v]
        append d "va_$t dn d_$t 0\n" [nfet f_$t d_$t g 0 {*}$v]
    }
    append d ".control\nset num_threads=1\nset filetype=ascii\n"
    append d "dc vg [lindex $vgl 0] [lindex $vgl end] 0.01 vd [lindex $vdl 0] [lindex $vdl end] 0.01\nwrite pd_dc.raw\n.endc\n.end\n"
    run_ngspice pd $d
    set pdraw [read_raw [file join $::ss::WORK pd_dc.raw]]
    foreach {raw nin nout} [list $pgraw [llength $vgl] [llength $vsl] $pdraw [llength $vgl] [llength $vdl]] {
        if {[llength [dict get $raw v(v-sweep)]] != $nin*$nout} { error "characterise: sweep of unexpected length" }
    }
    set res [dict create vg $vgl]
    dict for {k v} $pgs {
        set i {}
        foreach x [dict get $pgraw i(va_[tagof {*}$v])] { lappend i [expr {abs($x)}] }
        dict set res pg $k [dict create vg $vgl vs $vsl i $i]
        set ci [lindex [dict get $ac i(vc_[tagof {*}$v])] 0]
        # AC values come as "re,im" pairs
        lassign [split $ci ,] re im
        dict set res cd $k [expr {abs($im)/(2*acos(-1)*1e6)}]
    }
    dict for {k v} $pds {
        set i {}
        foreach x [dict get $pdraw i(va_[tagof {*}$v])] { lappend i [expr {abs($x)}] }
        dict set res pd $k [dict create vg $vgl vd $vdl i $i]
    }
    set n 0
    foreach st $stacks {
        foreach sfx {n gp gm dp dm} {
            dict set res stack $n $sfx [expr {abs([lindex [dict get $op i(vs${sfx}_$n)] 0])}]
        }
        dict set res stack $n vx [lindex [dict get $op v(xn_$n)] 0]
        incr n
    }
    return $res
}

# The model (and its checks) for each stack; returns a list of dicts.
proc ss::evaluate {stacks corner vdd temp} {
    variable DV_CHECK
    set coeff [kit_mismatch_coeff]
    set ch [characterise $stacks $corner $vdd $temp]
    set out {}
    set n 0
    foreach st $stacks {
        lassign $st wpg lpg wpd lpd
        set sp [sigma_vth $coeff $wpg $lpg]
        set sd [sigma_vth $coeff $wpd $lpd]
        set pgd [dict get $ch pg [key $wpg $lpg]]
        set pdd [dict get $ch pd [key $wpd $lpd]]
        set m [stack_model $pgd $pdd $vdd [dict get $ch stack $n vx] $sp $sd]
        set I0 [dict get $ch stack $n n]
        # finite differences: a gate offset of -dv is a VTH shift of +dv
        set An [expr {(log([dict get $ch stack $n gp]) - log([dict get $ch stack $n gm]))/(2*$DV_CHECK)}]
        set Bn [expr {(log([dict get $ch stack $n dp]) - log([dict get $ch stack $n dm]))/(2*$DV_CHECK)}]
        dict set m wpg $wpg; dict set m lpg $lpg; dict set m wpd $wpd; dict set m lpd $lpd
        dict set m ratio [expr {($wpd/$lpd)/($wpg/$lpg)}]
        dict set m iread_sim $I0
        dict set m vread_sim [dict get $ch stack $n vx]
        dict set m A_fd $An
        dict set m B_fd $Bn
        dict set m sigrel_fd [sigma_rel $An $sp $Bn $sd]
        dict set m cd [dict get $ch cd [key $wpg $lpg]]
        dict set m crbl [c_rbl [dict get $ch cd [key $wpg $lpg]]]
        dict set m area [cell_area $wpg $lpg $wpd $lpd]
        dict set m length [stack_length $lpg $lpd]
        lappend out $m
        incr n
    }
    return $out
}

# Nominal stack currents at a corner (op only).
proc ss::stack_currents {stacks corner vdd temp tag} {
    set d "* stack_sigma: stack currents at $corner $vdd V $temp C\n[spice_header $corner $temp].param vdd=$vdd\nvdd dd 0 {vdd}\n"
    set n 0
    foreach st $stacks {
        lassign $st wpg lpg wpd lpd
        append d "vs_$n dd b_$n 0\n" [nfet pg_$n b_$n dd x_$n $wpg $lpg] [nfet pd_$n x_$n dd 0 $wpd $lpd]
        incr n
    }
    append d ".control\nset num_threads=1\nset filetype=ascii\nop\nwrite $tag.raw\n.endc\n.end\n"
    run_ngspice $tag $d
    set op [read_raw [file join $::ss::WORK $tag.raw]]
    set out {}
    for {set i 0} {$i < $n} {incr i} { lappend out [expr {abs([lindex [dict get $op i(vs_$i)] 0])}] }
    return $out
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

# ===================================================================================== the bitcell's stack
proc ss::netlist_stack {path} {
    if {![file readable $path]} { error "no netlist $path (run make netlists)" }
    set fh [open $path]; set text [read $fh]; close $fh
    set text [string map [list "\n+" " "] $text]
    foreach dev {MRPG MRPD} {
        if {![regexp -line -nocase "^X${dev}\\s+.*\$" $text line]} { error "$path: no device X$dev" }
        if {![regexp -nocase {\sW=([0-9.]+)} $line -> w($dev)] || ![regexp -nocase {\sL=([0-9.]+)} $line -> l($dev)]} {
            error "$path: X$dev has no W or L"
        }
    }
    return [list $w(MRPG) $l(MRPG) $w(MRPD) $l(MRPD)]
}

# ===================================================================================== Monte Carlo (signoff)
# The benches: read_stack (the bitcell as netlisted) and every read_stack_nb* bench of signoff/baum.toml (the
# read stack alone, kit devices at neighbour sizes). Returns a list of {bench deck}.
proc ss::mc_benches {} {
    variable ROOT
    set cfg [file join $ROOT signoff baum.toml]
    if {![file readable $cfg]} { error "no $cfg" }
    set fh [open $cfg]; set text [read $fh]; close $fh
    set out {}
    foreach {- name deck} [regexp -all -inline {\[\[bench\]\]\s*\nname\s*=\s*"([^"]+)"\s*\ndeck\s*=\s*"([^"]+)"} $text] {
        if {$name eq "read_stack" || [string match read_stack_nb* $name]} { lappend out [list $name $deck] }
    }
    if {[lsearch -index 0 $out read_stack] < 0} { error "$cfg has no read_stack bench" }
    return $out
}

# The read stack of a neighbour deck: its XRPG and XRPD kit devices. Returns {wpg lpg wpd lpd}.
proc ss::deck_stack {path} {
    if {![file readable $path]} { error "no deck $path" }
    set fh [open $path]; set text [read $fh]; close $fh
    set text [string map [list "\n+" " "] $text]
    foreach dev {XRPG XRPD} {
        if {![regexp -line -nocase "^${dev}\\s+.*sky130_fd_pr__nfet_01v8.*\$" $text line]} { error "$path: no kit device $dev" }
        if {![regexp -nocase {\sW=([0-9.]+)} $line -> w($dev)] || ![regexp -nocase {\sL=([0-9.]+)} $line -> l($dev)]} {
            error "$path: $dev has no W or L"
        }
    }
    return [list $w(XRPG) $l(XRPG) $w(XRPD) $l(XRPD)]
}

# The figure of every sample of a `signoff sim` run: one "iread_ua = X" line in each sample's run.log under
# DIR/spec/BENCH/. Fails unless there are exactly NS samples, each with one finite, positive figure.
proc ss::mc_values {dir bench ns} {
    set logs [lsort [glob -nocomplain -directory [file join $dir spec $bench] -type d *]]
    if {[llength $logs] != $ns} { error "mc_values: $bench has [llength $logs] sample runs in $dir, not $ns" }
    set vals {}
    foreach d $logs {
        set log [file join $d run.log]
        if {![file readable $log]} { error "mc_values: no $log" }
        set fh [open $log]; set text [read $fh]; close $fh
        set hits [regexp -all -inline -line {^iread_ua\s*=\s*(\S+)\s*$} $text]
        if {[llength $hits] != 2} { error "mc_values: $log holds [expr {[llength $hits]/2}] iread_ua figures, not one" }
        set v [lindex $hits 1]
        check_numbers "mc_values $log" [list $v]
        if {$v <= 0} { error "mc_values: $log: iread_ua $v is not positive" }
        lappend vals $v
    }
    return $vals
}

# Mean, sigma (n - 1, as signoff's sigma/mean statistic), sigma/mean, least and greatest.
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

# One bench through signoff (fixed seeds, the kit's mismatch models, NS samples) into build/signoff/baum.sim.BENCH.
# Its sigma is checked against signoff's own printed sigma, and read_stack's sigma/mean against the row's.
proc ss::run_mc_bench {bench corner vdd ns} {
    variable ROOT
    set out [file join build signoff baum.sim.$bench]
    set here [pwd]; cd $ROOT
    set rc [catch {exec signoff sim -j 2 signoff/baum.toml $bench --corner $corner --samples $ns --at vlow=$vdd \
        --out $out 2>@1} text]
    cd $here
    if {$rc} { error "signoff sim $bench failed:\n$text" }
    set st [mc_stats [mc_values [file join $ROOT $out] $bench $ns]]
    if {![regexp -line {iread_ua=[0-9.eE+-]+\.\.[0-9.eE+-]+\(sigma ([0-9.eE+-]+)\)} $text -> psig]} {
        error "signoff sim $bench printed no iread_ua sigma:\n$text"
    }
    if {abs($psig - [dict get $st sigma]) > 0.006 + 0.005*$psig} {
        error "signoff sim $bench printed sigma $psig uA, the samples give [dict get $st sigma] uA"
    }
    if {$bench eq "read_stack"} {
        if {![regexp -line {^row read_sigma[^:]*:\s*([0-9.eE+-]+)\s+ratio.*sigma/mean of (\d+) samples} $text -> rel n]} {
            error "signoff sim read_stack printed no read_sigma row:\n$text"
        }
        if {$n != $ns || abs($rel - [dict get $st sigrel]) > 1e-5} {
            error "read_sigma row $rel of $n samples, the samples give [dict get $st sigrel] of $ns"
        }
    }
    return $st
}

# --mc: each bench's stack through the model and through Monte Carlo, side by side. Returns 0.
proc ss::mc_table {corner vdd temp ns} {
    variable ROOT
    set benches [mc_benches]
    set stacks {}
    foreach b $benches {
        lassign $b name deck
        if {$name eq "read_stack"} {
            lappend stacks [netlist_stack [file join $ROOT build bitcell.spice]]
        } else {
            lappend stacks [deck_stack [file join $ROOT $deck]]
        }
    }
    set ms [evaluate $stacks $corner $vdd $temp]
    puts [format "\nModel against Monte Carlo (signoff sim, %d mismatch samples, fixed seeds), %s, %.2f V:" $ns $corner $vdd]
    puts [format "%-16s %-22s %6s %7s %7s %7s %7s %7s %7s %7s" bench "RPG / RPD (um)" ratio I_mod I_mc model_% fd_% mc_% mod/mc "sig_uA"]
    foreach b $benches m $ms {
        set st [run_mc_bench [lindex $b 0] $corner $vdd $ns]
        puts [format "%-16s %-22s %6.3f %7.2f %7.2f %7.2f %7.2f %7.2f %7.3f %7.3f" [lindex $b 0] \
            [format "%.2f/%.2f %.2f/%.2f" [dict get $m wpg] [dict get $m lpg] [dict get $m wpd] [dict get $m lpd]] \
            [dict get $m ratio] [expr {1e6*[dict get $m iread_sim]}] [dict get $st mean] \
            [expr {100*[dict get $m sigrel]}] [expr {100*[dict get $m sigrel_fd]}] [expr {100*[dict get $st sigrel]}] \
            [expr {[dict get $m sigrel]/[dict get $st sigrel]}] [dict get $st sigma]]
    }
    puts "(I_mod: the stack's nominal DC current, uA; I_mc: the samples' mean; model_%: eq. 1 with the fitted A, B;"
    puts " fd_%: eq. 1 with A, B from +-10 mV gate offsets of the nominal stack; mc_%: sigma/mean of the samples)"
    return 0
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
    # for ratios up to about 0.2 with L_PD of 1 um or more (the first sweep's fault; doc/notes/model-body-effect).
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
    set ms [evaluate $cands $corner $vdd $temp]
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
    return $best
}

proc ss::plot {rows best png corner vdd itarget} {
    variable WORK
    if {[auto_execok gnuplot] eq ""} { error "gnuplot is not installed (apt-get install -y gnuplot-nox)" }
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
    puts $fh [format "set title 'BAUM read stack, model (effective stack variability), %s %.2f V, Iread %.1f uA'" $corner $vdd [expr {1e6*$itarget}]]
    puts $fh "set grid"
    puts $fh "set key outside right title 'L_{PG} / L_{PD} (um)'"
    puts $fh [format "set label 1 'pick' at %g,%g point pt 7 ps 2 offset 1,1" [dict get $best ratio] [expr {100*[dict get $best sigrel]}]]
    puts $fh "plot [join $plots {, }]"
    close $fh
    exec gnuplot $gp
    if {![file exists $png] || [file size $png] == 0} { error "gnuplot wrote no $png" }
    if {[file size $png] > 100000} { error "$png is [file size $png] bytes, over the 100 kB a committed plot may take" }
    puts "plot: $png ([file size $png] bytes)"
}

# ===================================================================================== main
proc ss::main {argv} {
    variable ROOT
    set opt [dict create corner tt vdd 1.3 temp "" stack "" sweep 0 png "" iread "" mc 0]
    while {[llength $argv]} {
        set argv [lassign $argv a]
        switch -- $a {
            --corner - --vdd - --temp - --stack - --png - --iread {
                if {![llength $argv]} { error "$a needs a value" }
                set argv [lassign $argv v]
                dict set opt [string range $a 2 end] $v
            }
            --sweep { dict set opt sweep 1 }
            --selftest { puts "selftest: review example A, B = [selftest] (1/V), expected -1.61 -0.77: passed"; return }
            --mc    { dict set opt mc 1 }
            default { error "unknown option '$a'" }
        }
    }
    selftest
    set corner [dict get $opt corner]; set vdd [dict get $opt vdd]
    if {![string is double -strict $vdd] || $vdd <= 0.5 || $vdd > 2.0} { error "--vdd: bad supply '$vdd'" }
    set temp [dict get $opt temp]
    if {$temp eq ""} { set temp [dict get $::ss::CORNERS $corner temp] }
    if {[dict get $opt png] ne ""} { dict set opt sweep 1 }
    set bitnet [file join $ROOT build bitcell.spice]
    set refstack [netlist_stack $bitnet]
    set rcnet [file join $ROOT build rcell.spice]
    if {[file readable $rcnet] && [netlist_stack $rcnet] ne $refstack} {
        puts "WARNING: the replica cell's read stack ([netlist_stack $rcnet]) differs from the bitcell's ($refstack)"
    }
    puts [format "BAUM read stack, effective-stack-variability model (Venugopalan et al., CICC 2013), %s, %.2f V, %s C" $corner $vdd $temp]
    puts [format "kit mismatch: nfet_01v8 %.3f mV um; sigma_VTH 0.42/0.15 = %.1f mV" [expr {1e3*[kit_mismatch_coeff]}] \
        [expr {1e3*[sigma_vth [kit_mismatch_coeff] 0.42 0.15]}]]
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
        sweep $corner $vdd $temp $itarget [dict get $opt png]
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
    set m [lindex [evaluate [list $st] $corner $vdd $temp] 0]
    print_one $m $corner $vdd $temp
    if {[dict get $opt mc]} { mc_table $corner $vdd $temp 200 }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {ss::main $argv} err]} {
        puts stderr "stack_sigma: $err"
        exit 1
    }
}
