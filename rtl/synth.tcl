# Synthesis of the BAUM sequencer to sky130_fd_sc_hd at the typical Liberty, run in build/ by the Makefile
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
# Keep the lpflow isolation and retention cells out: the sequencer has no power domains, and abc maps an AND onto an
# isolation buffer when they are free.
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
