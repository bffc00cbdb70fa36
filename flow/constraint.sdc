# Constraints of the BAUM sequencer, FAST mode at 10 ns (the LOW mode run sets SEQ_PERIOD_NS = 20)
current_design baum_seq

# Clock
set period 10.0
if {[info exists ::env(SEQ_PERIOD_NS)]} { set period $::env(SEQ_PERIOD_NS) }
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.1 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} { set_propagated_clock [all_clocks] }

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set inputs [get_ports {rst_n ce we mode a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15}]
set outputs [get_ports {rd mode_q aq0 aq1 aq2 aq3
  dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 $outputs

# Slew bound for repair at ss_100C_1v60, tighter than the kit's 1.5 ns: the flow never sees ss_n40C_1v28, where
# rst_n's net of 23 loads at 1.5 ns came to 2.6 ns and the flops' removal time to 3.9 ns
set_max_transition 0.75 [current_design]

# Port budgets count from the mean clock arrival at the registers once the tree is built
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# The inputs, rst_n among them, come from registers on clk outside, so rst_n's release is timed (recovery and removal)
# like any input. The least input delay, 0.2 ns, stands for the fastest clock-to-output of the register outside.
set_input_delay {*}$outside -max [expr {0.2 * $period}] $inputs
set_input_delay {*}$outside -min 0.2 $inputs

# The outputs drive ctl and rowdec, whose part of the access takes the rest of the cycle
set_output_delay {*}$outside -max [expr {0.4 * $period}] $outputs
set_output_delay {*}$outside -min 0.0 $outputs

# wr is clk itself, gated by the latch, and no data: it leaves as a forwarded clock with no output delay
create_generated_clock -name wr -source [get_ports clk] -combinational [get_ports wr]

# At the AND that makes wr, the latch's output must settle before clk rises and hold until clk has fallen. The timer
# infers no clock-gating check on a gate that reaches no register, so both are set as data checks on its pins.
set latch_output [get_nets -of_objects [all_registers -level_sensitive -output_pins]]
set and_enable [get_pins -of_objects $latch_output -filter "direction == input"]
if {[llength $and_enable] != 1} { error "constraint.sdc: the latch drives no single gate" }
set and_clock {}
foreach pin [get_pins -of_objects [get_cells -of_objects $and_enable] -filter "direction == input"] {
  if {[get_full_name $pin] ne [get_full_name $and_enable]} { lappend and_clock $pin }
}
if {[llength $and_clock] != 1} { error "constraint.sdc: the gate after the latch is no two-input AND" }
set_data_check -rise_from $and_clock -to $and_enable -setup 0
set_data_check -fall_from $and_clock -to $and_enable -hold 0

# The timer pairs a data check with edges of the same cycle, so the setup check is moved to the next rise of clk and
# the hold check to the fall that opens the latch. It warns (STA-1551) that the pin is no endpoint as it reads these
# two lines, and moves the checks all the same.
set_multicycle_path -setup 1 -to $and_enable
set_multicycle_path -hold -1 -to $and_enable

# The latch's gate is NAND(rst_n, clk). Reset opens it in either phase of clk with D at 0, and its release closes it on
# that 0, so rst_n is no clock enable there, and its gating checks at that NAND are false.
set latch_gate [get_nets -of_objects [all_registers -level_sensitive -clock_pins]]
set gate_cell [get_cells -of_objects [get_pins -of_objects $latch_gate -filter "direction == output"]]
if {[llength $gate_cell] != 1} { error "constraint.sdc: no single driver of the latch's gate" }
set_false_path -from [get_ports rst_n] -through [get_pins -of_objects $gate_cell -filter "direction == input"]

# rdone is the replica's self-timed end of a read and keeps no fixed phase to clk, so it gets no input delay and stays
# unclocked. Its only load is rd's asynchronous clear, and the order and widths of rd, rdone and sae (rules R3 and R4)
# are held by the transistor benches.
