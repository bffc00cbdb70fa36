# Read-stack model: the pass gate's body effect applied twice (second design review, case 6)

**Fault.** The BAUM architecture, section 4, writes the linearised read stack as a = a_sat (1 + eta)/Vov,PG,
b = (Vov,PG/a_sat)(1/Vread - a_lin/(2 Vov,PD)) a, A = -a b/(a + b). That scales the pull-down's Vread term b by
(1 + eta) as well, so eta cancels out of beta = b/a, and instead multiplies A, the weight of the pass gate's own
VTH, by (1 + eta), about 1.22 here. The body effect moves VTH,sat with Vread; it does not make a VTH step of the
pass gate itself weigh more.

**Cause.** The Vread feedback was put into both devices' lines instead of only the pass gate's. Written out:
pass gate dI/I = -(a_sat/Vov,PG)(dVTH,PG + (1 + eta) dVread), pull-down dI/I = -c dVTH,PD + b dVread, and
eliminating dVread gives A = -(a/(1 + eta)) b/(a + b), B = -c a/(a + b), with b = 1/Vread - a_lin/(2 Vov,PD)
unscaled (Venugopalan et al., "SRAM Read Current Variability and its Dependence on Transistor Statistics",
CICC 2013, Table 1, with the pass gate's body effect added).

**Fix.** `model/stack_sigma.tcl` computes A and B in that form (procs `A` and `B`, the derivation in
their comments) and checks them on every run against the review's example (a_sat/Vov 3, eta 0.2, b 4.17,
c 1.67 give A -1.61, B -0.77; `tclsh model/stack_sizing.tcl --selftest`, and tests/stack_sigma.test). The committed script already reduced
to this form through s = a_sat/Vov and beta = b/a; the text of the BAUM architecture, section 4, still
shows the old formula; it is a shared document, not the project's.

**Effect, tt 1.3 V, 27 C, 200 mismatch samples (signoff sim, fixed seeds).** The bitcell's stack (RPG 0.60/0.15,
RPD 0.42/0.50): section-4 form 7.71 %, corrected 5.67 %, Monte Carlo 5.39 %. Sweep at a constant 20 uA: the
section-4 form picks RPG 0.78/0.50, RPD 0.44/0.70 (ratio 0.40, model 2.35 %); the corrected form picks RPG 0.78/0.35,
RPD 0.56/1.00 (ratio 0.25, model 1.95 %, Monte Carlo 1.92 %). The old form favoured a long pass gate because it
overweighted the pass gate's VTH; Monte Carlo of its pick (then bench read_stack_nb5) gives 2.07 %, against 1.92 % for
the corrected pick at the same current and C_rbl estimate (19.8 fF), and the corrected model gives it 2.01 %.

**Found with it.** The sweep held L_PG at 0.15 um: with both widths at least 0.42 um only ratios up to about
0.2 with L_PD of 1 um or more reach 20 uA, so almost every ratio was skipped. L_PG is now swept too
(0.15 to 0.5 um), each size set placed at the target by two ngspice runs. The script's devices lacked the
bitcell's nrd=0 nrs=0 (the kit's default 0.14/w adds series resistance): its stack current read 26.05 uA
against the bitcell's 26.97 uA; they now agree.
