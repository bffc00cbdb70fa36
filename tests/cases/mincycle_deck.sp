* a pattern deck without its transient
.include ../netlist/baum.spice
.include stim/pattern_fast.spice
.end
