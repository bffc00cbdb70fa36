* BAUM macro: the sequencer (kit cells on vddc) and the core (on vdd)
.include core.spice
.subckt baum clk rst_n ce we mode a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ vdd vddc vss
* vdd and vddc are tied in use and apart in benches, which leave the sequencer out of the supply current
Xseq clk rst_n ce we mode a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 rdone
+ rd wr mode_q aq0 aq1 aq2 aq3
+ dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15
+ vddc vss baum_seq
Xcore aq0 aq1 aq2 aq3 rd wr mode_q
+ dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ rdone vdd vss core
.ends baum
