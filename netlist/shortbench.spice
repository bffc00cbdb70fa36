* BAUM short bench: the macro's own ctl, rowdec and replica around one column
.include rowdec.spice
.include replica.spice
.include column_loads.spice
.include ../build/ctl.spice
.include ../build/predec.spice
.include ../build/wldrv.spice
.include ../build/rcell.spice
.include ../build/rtap.spice
.include ../build/rdet.spice
.include ../build/bitcell.spice
.include ../build/blpre.spice

* the deck places the column on these nets and drives the *_s nodes
.subckt shortbench rd_s wr_s a0_s a1_s a2_s a3_s mode_s d_s
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ pre_c_n pre_c wen_c sae saeb d q vdd vdrv vss

* sequencer outputs, from kit buffers on vdrv
* rd is a fixed pulse here and is not cleared on rdone: the deck must hold it past rdone at its slowest corner, or
* sae never rises and the read fails.
xbrd rd_s vss vss vdrv vdrv rd sky130_fd_sc_hd__buf_2
xbwr wr_s vss vss vdrv vdrv wr sky130_fd_sc_hd__buf_2
xba0 a0_s vss vss vdrv vdrv aq0 sky130_fd_sc_hd__buf_2
xba1 a1_s vss vss vdrv vdrv aq1 sky130_fd_sc_hd__buf_2
xba2 a2_s vss vss vdrv vdrv aq2 sky130_fd_sc_hd__buf_2
xba3 a3_s vss vss vdrv vdrv aq3 sky130_fd_sc_hd__buf_2
xbmode mode_s vss vss vdrv vdrv mode_q sky130_fd_sc_hd__buf_2
xbd d_s vss vss vdrv vdrv d sky130_fd_sc_hd__buf_2

* the macro's drivers
xctl rd wr rdone rrwl ww_far mode_q wl_en pre_c_n pre_c wen_c sae saeb tap vdd vss ctl
xrow aq0 aq1 aq2 aq3 wl_en rd wr
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rrwl ww_far vdd vss rowdec
xrep rrwl tap pre_c_n rdone vdd vss replica

* rdone also clears the sequencer's read flop: a kit inv_1 input and 10 fF of wire stand in for it
xrdl rdone vss vss vdd vdd rdone_n sky130_fd_sc_hd__inv_1
crdone rdone vss 10f

* q pin load
xqload q vss vss vdrv vdrv q_n sky130_fd_sc_hd__inv_1
cq q vss 10f

* the other 15 columns
xloads rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ pre_c_n pre_c wen_c sae saeb vdd vss column_loads
.ends shortbench
