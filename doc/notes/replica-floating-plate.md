# Replica tap: the FAST-mode plate floated below ground

**Failure.** The LOW-mode tap (rtap) was a MIM capacitor from rrbl to a plate that an nfet grounds in LOW and leaves
floating in FAST (BAUM architecture, section 3, first version). In FAST each read pulls rrbl down and the floating plate
with it, from wherever the last cycle left it; nothing restored the plate, so it drifted below ground, lost charge into
the nfet's drain junction (and through the nfet itself, whose drain then acts as its source), and the tap loaded the next
read. Found by reading (BAUM design review, second round, case 5).

**Shown.** unit_replica at tt with rtap's two restoring pfets removed (a private copy of the run, not a committed
bench): the plate went to -0.72 V on the first FAST read (plate_min_v), forward-biasing the nfet's drain junction, and
the two back-to-back reads took 0.823 and 0.794 ns (rrwl to rdone, -3.5 %): the replica's time depended on the plate's
history, and the first read after idle (plate left at ground by the nfet's leakage) was the slow one.

**Fix.** rtap gets two series pfets from vdd to the plate, gated by tap and by pre_c_n, on only in FAST while rrbl is
precharged: plate and rrbl start every read together at vdd, the plate follows rrbl down and never goes below it, and
rrbl never goes below ground. In LOW the tap-gated pfet is off and the nfet alone grounds the plate. rtap's ports become
rrbl tap pre_c_n vdd vss (the architecture's table had rrbl tap vss).

**Test.** unit_replica, two reads 10 ns apart in FAST: t_rdone_fast2_ns equals t_rdone_fast_ns (0.00 % at tt and at ss
1.62 V), plate_min_v = +0.06 V at tt, +0.09 V at ss; LOW unchanged (the plate stays within 35 mV of ground).
