# BAUM read stack: DC runs of each device alone at a corner, and their power-law fits

source [file join [file dirname [file normalize [info script]]] stack_sigma.tcl]

namespace eval ss {
    variable ROOT [file dirname [file dirname [file normalize [info script]]]]
    variable KIT  [expr {[info exists ::env(PDK_ROOT)] ? "$::env(PDK_ROOT)/sky130A" : "/opt/pdk/sky130A"}]
    variable WORK [file join $ROOT build stack_sigma]
    # A sign-off header (signoff's $SIGNOFF_HEADER) in place of the kit's files; empty: the kit's files
    variable HEADER ""

    # Corners as in the locked limits (snfp is the kit's "fs" section, fnsp its "sf": design review DR6).
    variable CORNERS {
        tt   {process tt temp 27 res nom  cap nom}
        ss   {process ss temp 0  res high cap high}
        ff   {process ff temp 70 res low  cap low}
        snfp {process fs temp 0  res high cap high}
        fnsp {process sf temp 70 res high cap high}
    }

    # Fit windows: +-0.15 V of gate voltage (about 3 sigma of a minimum nfet), +-0.05 V of Vread.
    variable WIN_G  0.15
    variable WIN_R  0.05
    variable DV_CHECK 0.010         ;# V, gate offset of the finite-difference check of A and B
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
proc ss::sigma_VTH {coeff w l} {
    foreach x [list $coeff $w $l] {
        if {![string is double -strict $x] || $x <= 0} { error "sigma_VTH: bad argument '$x'" }
    }
    set size [expr {(0.008*8/$l+0.992)*(0.035*7/$w+0.965)*(0.001*56/($w*$l)+0.999)}]
    return [expr {$coeff/sqrt($w*$l)*$size}]
}

# ===================================================================================== fits
# power laws of Table 1 of Venugopalan et al., IEEE CICC 2013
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
        set vnew [Vread $pgcmd $pd $vdd]
        set done [expr {abs($vnew - $vr) < 0.001}]
        set vr $vnew
        if {$done} break
    }
    set pdf [fit_pd $pddata $vdd $vr]
    lassign [fit_pg $pgdata $vdd $vr] Kg asat vthpg eta rmspg
    set Kd [dict get $pdf K]; set alin [dict get $pdf a]; set vthpd [dict get $pdf vth]
    set vovpg [expr {$vdd - $vthpg - $vr}]
    set vovpd [expr {$vdd - $vthpd - 0.5*$vr}]
    set a [a $asat $eta $vovpg]
    set s [expr {$a/(1.0 + $eta)}]
    set b [b $alin $vr $vovpd]
    set c [c $alin $vovpd]
    set beta [beta $a $b]
    set A [A $a $eta $b]
    set B [B $a $b $c]
    set rel [sigma_I $A $sigpg $B $sigpd]
    return [dict create vread $vr iread [Iread_PG $Kg $asat $vthpg $vdd $vr] \
        K_pg $Kg a_sat $asat vth_pg $vthpg eta $eta rms_pg $rmspg \
        K_pd $Kd a_lin $alin vth_pd $vthpd rms_pd [dict get $pdf rms] \
        vov_pg $vovpg vov_pd $vovpd s $s a $a b $b c $c beta $beta A $A B $B \
        sig_pg $sigpg sig_pd $sigpd sigrel $rel sigvth_eff [sigma_VTH_eff $rel $asat $vovpg]]
}

# ===================================================================================== ngspice
proc ss::spice_header {corner temp} {
    variable CORNERS; variable KIT; variable HEADER
    if {$HEADER ne ""} {
        if {![file readable $HEADER]} { error "no header $HEADER" }
        # the model's devices are nominal: mismatch off after a header that may turn it on
        return ".include $HEADER\n.param MC_MM_SWITCH=0\n[expr {$temp eq {} ? {} : ".temp $temp\n"}]"
    }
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
        set sp [sigma_VTH $coeff $wpg $lpg]
        set sd [sigma_VTH $coeff $wpd $lpd]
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
        dict set m sigrel_fd [sigma_I $An $sp $Bn $sd]
        dict set m cd [dict get $ch cd [key $wpg $lpg]]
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

