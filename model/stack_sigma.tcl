# BAUM read-stack variability after Venugopalan et al., with the pass gate's body effect (DR5)

namespace eval ss {}

# Venugopalan et al., "SRAM Read Current Variability and its Dependence on Transistor Statistics", IEEE CICC 2013
# Table 1: Iread through the pass gate (saturation, source at Vread)
proc ss::Iread_PG {K alpha_sat VTH_sat VDD Vread} {
    set Vov [expr {$VDD - $VTH_sat - $Vread}]
    if {$Vov <= 0} { return 0.0 }
    return [expr {$K*pow($Vov, $alpha_sat)}]
}

# Table 1: Iread through the pull-down (linear, gate at VDD)
proc ss::Iread_PD {K alpha_lin VTH_lin VDD Vread} {
    set Vov [expr {$VDD - $VTH_lin - 0.5*$Vread}]
    if {$Vov <= 0 || $Vread <= 0} { return 0.0 }
    return [expr {$K*pow($Vov, $alpha_lin)*$Vread}]
}

# Table 1: Vread where both currents are equal, by bisection. pg is a command that returns the pass gate's
# {K alpha_sat VTH_sat} at a given Vread, because VTH_sat moves with its source; pd is {K alpha_lin VTH_lin}.
proc ss::Vread {pg pd VDD} {
    set lo 1e-4
    set hi [expr {$VDD - 1e-3}]
    for {set i 0} {$i < 100} {incr i} {
        set v [expr {0.5*($lo + $hi)}]
        set diff [expr {[Iread_PG {*}[{*}$pg $v] $VDD $v] - [Iread_PD {*}$pd $VDD $v]}]
        if {$diff > 0} { set lo $v } else { set hi $v }
    }
    set v [expr {0.5*($lo + $hi)}]
    set VTH_sat [lindex [{*}$pg $v] 2]
    if {$VDD - $VTH_sat - $v <= 0 || $v < 2e-4 || $v > $VDD - 2e-3} {
        error "Vread: no Vread where both devices conduct (Vread $v V)"
    }
    return $v
}

# Sensitivities of ln Iread at the solved Vread
# a: pass gate, -dlnI/dVread, with eta = dVTH_sat/dVread (body effect and DIBL)
proc ss::a {alpha_sat eta Vov_PG} { return [expr {$alpha_sat*(1.0 + $eta)/$Vov_PG}] }

# b: pull-down, +dlnI/dVread (the drift term less the 0.5 Vread term)
proc ss::b {alpha_lin Vread Vov_PD} { return [expr {1.0/$Vread - $alpha_lin/(2.0*$Vov_PD)}] }

# c: pull-down, -dlnI/dVTH_lin
proc ss::c {alpha_lin Vov_PD} { return [expr {double($alpha_lin)/$Vov_PD}] }

# beta: the ratio of the two devices' sensitivities to Vread, not (W/L)_PD/(W/L)_PG
proc ss::beta {a b} { return [expr {double($b)/$a}] }

# Table 1: dI/I = A dVTH_sat,PG + B dVTH_lin,PD
# Eliminating dVread between pass gate, dI/I = -(a/(1 + eta)) dVTH,PG - a dVread, and pull-down,
# dI/I = -c dVTH,PD + b dVread. The body effect multiplies dVread only, never the pass gate's own dVTH, so A
# is divided by (1 + eta) and b is left unscaled (second design review, case 6).
proc ss::A {a eta b} { return [expr {-($a/(1.0 + $eta))*$b/($a + $b)}] }
proc ss::B {a b c}   { return [expr {-$c*$a/($a + $b)}] }

# eq. (1): sigma(Iread)/Iread
proc ss::sigma_I {A sigma_PG B sigma_PD} { return [expr {sqrt(pow($A*$sigma_PG, 2) + pow($B*$sigma_PD, 2))}] }

# eq. (1), right side: the effective stack VTH sigma
proc ss::sigma_VTH_eff {sigma_I alpha_sat Vov_PG} { return [expr {$sigma_I*$Vov_PG/$alpha_sat}] }

# Self-check on the second design review's example (case 6): alpha_sat/Vov,PG = 3, eta = 0.2, b = 4.17,
# c = 1.67 give A = -1.61 and B = -0.77 (1/V), and eliminating dVread by hand gives the same dI/I.
proc ss::selftest {} {
    set eta 0.2
    set a [a 3.0 $eta 1.0]
    set A [A $a $eta 4.17]
    set B [B $a 4.17 1.67]
    set got [format "%.2f %.2f" $A $B]
    if {$got ne "-1.61 -0.77"} { error "selftest: the review's example gives A, B = $got, not -1.61 -0.77" }

    # one millivolt on each device alone
    foreach {dpg dpd} {1e-3 0 0 1e-3} {
        set dvread [expr {(1.67*$dpd - 3.0*$dpg)/($a + 4.17)}]
        set pg [expr {-3.0*($dpg + (1.0 + $eta)*$dvread)}]
        set pd [expr {-1.67*$dpd + 4.17*$dvread}]
        set lin [expr {$A*$dpg + $B*$dpd}]
        if {abs($pg - $pd) > 1e-12 || abs($lin - $pd) > 1e-12} {
            error "selftest: elimination gives dI/I $pg (pass gate), $pd (pull-down), coefficients $lin"
        }
    }
    return $got
}
