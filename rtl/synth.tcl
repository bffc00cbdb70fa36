# Synthesis of the BAUM sequencer (rtl/baum_seq.sv) to sky130_fd_sc_hd, typical Liberty.
# Run in build/ by the Makefile: yosys -q -c ../rtl/synth.tcl -l baum_seq.synth.log; writes baum_seq.synth.v there.
# The low-power (lpflow) cells are kept out: they are isolation and retention cells for power domains, which the
# sequencer does not have (left free, abc maps an AND onto an isolation buffer).
yosys -import

if {[info exists ::env(PDK_ROOT)]} { set pdk $::env(PDK_ROOT) } else { set pdk /opt/pdk }
set lib $pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
if {![file exists $lib]} { error "synth.tcl: no Liberty file $lib (is PDK_ROOT set?)" }
set src [file normalize [file join [file dirname [info script]] baum_seq.sv]]

# The kit cells as black boxes with pin directions, so that check can see who drives each net.
read_liberty -lib $lib
read_slang $src
hierarchy -check -top baum_seq
synth -top baum_seq -flatten
dfflibmap -liberty $lib -dont_use *lpflow*
abc -liberty $lib -dont_use *lpflow*
setundef -zero
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
splitnets -ports
opt_clean -purge
# An assign between two nets would leave a net with two names in the SPICE netlist: buffer it instead.
insbuf -buf sky130_fd_sc_hd__buf_1 A X
check -assert
stat -liberty $lib
write_verilog -noattr -noexpr baum_seq.synth.v
