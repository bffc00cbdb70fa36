* BAUM short bench: the macro's own ctl, rowdec and replica around one column, which the deck places itself.
* Hand-written. The deck instantiates the column (the listed `column`, or `column_sch` where a device is shifted by
* name) on this subcircuit's wordline, control, d and q nets, and drives the stimulus nodes *_s with PWL sources.
*
* The sequencer is left out: its outputs rd, wr, aq0-3, mode_q and the column's data bit d come from kit buf_2 cells
* on the driver supply vdrv, as the bench pins do. rd is then a fixed pulse instead of being cleared on rdone, so the
* deck must hold it past rdone at its slowest corner; a read whose rd falls first never raises sae and reads wrong.
* A pulse longer than the macro's also leaves the precharge less time before the next read, which is the harder case.
*
* Probes: rdone, rrwl (the dummy row's read wordline, wl_far), ww_far, wl_en, tap, and inside the replica xrep.rrbl
* and xrep.xtap.plate; the devices of rdet and of the two replica cells as m.<this>.xrep.xdet.xmns..., xrep.xr0...
.include rowdec.spice
.include replica.spice
.include ../build/ctl.spice
.include ../build/predec.spice
.include ../build/wldrv.spice
.include ../build/rcell.spice
.include ../build/rtap.spice
.include ../build/rdet.spice
.include ../build/bitcell.spice
.include ../build/blpre.spice

.subckt shortbench rd_s wr_s a0_s a1_s a2_s a3_s mode_s d_s
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ pre_c_n wen_c sae d q vdd vdrv vss

* sequencer outputs
xbrd rd_s vss vss vdrv vdrv rd sky130_fd_sc_hd__buf_2
xbwr wr_s vss vss vdrv vdrv wr sky130_fd_sc_hd__buf_2
xba0 a0_s vss vss vdrv vdrv aq0 sky130_fd_sc_hd__buf_2
xba1 a1_s vss vss vdrv vdrv aq1 sky130_fd_sc_hd__buf_2
xba2 a2_s vss vss vdrv vdrv aq2 sky130_fd_sc_hd__buf_2
xba3 a3_s vss vss vdrv vdrv aq3 sky130_fd_sc_hd__buf_2
xbmode mode_s vss vss vdrv vdrv mode_q sky130_fd_sc_hd__buf_2
xbd d_s vss vss vdrv vdrv d sky130_fd_sc_hd__buf_2

* the macro's drivers
xctl rd wr rdone rrwl ww_far mode_q wl_en pre_c_n wen_c sae tap vdd vss ctl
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

* ---- The other 15 columns, as gate loads. Each is one kit device as wide as the 15 columns' gates on that line
* together, channel tied to its rail, so that its gate capacitance follows the kit's model over the whole swing.
* Read wordlines: 15 RPG gates, 0.78/0.35 each
xlr0 vss rwl0 vss vss sky130_fd_pr__nfet_01v8 l=0.35 w=11.7 ad='11.7*0.29' as='11.7*0.29' pd='2*(11.7+0.29)' ps='2*(11.7+0.29)'
xlr1 vss rwl1 vss vss sky130_fd_pr__nfet_01v8 l=0.35 w=11.7 ad='11.7*0.29' as='11.7*0.29' pd='2*(11.7+0.29)' ps='2*(11.7+0.29)'
xlr2 vss rwl2 vss vss sky130_fd_pr__nfet_01v8 l=0.35 w=11.7 ad='11.7*0.29' as='11.7*0.29' pd='2*(11.7+0.29)' ps='2*(11.7+0.29)'
xlr3 vss rwl3 vss vss sky130_fd_pr__nfet_01v8 l=0.35 w=11.7 ad='11.7*0.29' as='11.7*0.29' pd='2*(11.7+0.29)' ps='2*(11.7+0.29)'
xlr4 vss rwl4 vss vss sky130_fd_pr__nfet_01v8 l=0.35 w=11.7 ad='11.7*0.29' as='11.7*0.29' pd='2*(11.7+0.29)' ps='2*(11.7+0.29)'
xlr5 vss rwl5 vss vss sky130_fd_pr__nfet_01v8 l=0.35 w=11.7 ad='11.7*0.29' as='11.7*0.29' pd='2*(11.7+0.29)' ps='2*(11.7+0.29)'
xlr6 vss rwl6 vss vss sky130_fd_pr__nfet_01v8 l=0.35 w=11.7 ad='11.7*0.29' as='11.7*0.29' pd='2*(11.7+0.29)' ps='2*(11.7+0.29)'
xlr7 vss rwl7 vss vss sky130_fd_pr__nfet_01v8 l=0.35 w=11.7 ad='11.7*0.29' as='11.7*0.29' pd='2*(11.7+0.29)' ps='2*(11.7+0.29)'
xlr8 vss rwl8 vss vss sky130_fd_pr__nfet_01v8 l=0.35 w=11.7 ad='11.7*0.29' as='11.7*0.29' pd='2*(11.7+0.29)' ps='2*(11.7+0.29)'
xlr9 vss rwl9 vss vss sky130_fd_pr__nfet_01v8 l=0.35 w=11.7 ad='11.7*0.29' as='11.7*0.29' pd='2*(11.7+0.29)' ps='2*(11.7+0.29)'
xlr10 vss rwl10 vss vss sky130_fd_pr__nfet_01v8 l=0.35 w=11.7 ad='11.7*0.29' as='11.7*0.29' pd='2*(11.7+0.29)' ps='2*(11.7+0.29)'
xlr11 vss rwl11 vss vss sky130_fd_pr__nfet_01v8 l=0.35 w=11.7 ad='11.7*0.29' as='11.7*0.29' pd='2*(11.7+0.29)' ps='2*(11.7+0.29)'
xlr12 vss rwl12 vss vss sky130_fd_pr__nfet_01v8 l=0.35 w=11.7 ad='11.7*0.29' as='11.7*0.29' pd='2*(11.7+0.29)' ps='2*(11.7+0.29)'
xlr13 vss rwl13 vss vss sky130_fd_pr__nfet_01v8 l=0.35 w=11.7 ad='11.7*0.29' as='11.7*0.29' pd='2*(11.7+0.29)' ps='2*(11.7+0.29)'
xlr14 vss rwl14 vss vss sky130_fd_pr__nfet_01v8 l=0.35 w=11.7 ad='11.7*0.29' as='11.7*0.29' pd='2*(11.7+0.29)' ps='2*(11.7+0.29)'
xlr15 vss rwl15 vss vss sky130_fd_pr__nfet_01v8 l=0.35 w=11.7 ad='11.7*0.29' as='11.7*0.29' pd='2*(11.7+0.29)' ps='2*(11.7+0.29)'
* Write wordlines: 30 write pass gates, 0.42/0.15 each
xlw0 vss wwl0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=12.6 ad='12.6*0.29' as='12.6*0.29' pd='2*(12.6+0.29)' ps='2*(12.6+0.29)'
xlw1 vss wwl1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=12.6 ad='12.6*0.29' as='12.6*0.29' pd='2*(12.6+0.29)' ps='2*(12.6+0.29)'
xlw2 vss wwl2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=12.6 ad='12.6*0.29' as='12.6*0.29' pd='2*(12.6+0.29)' ps='2*(12.6+0.29)'
xlw3 vss wwl3 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=12.6 ad='12.6*0.29' as='12.6*0.29' pd='2*(12.6+0.29)' ps='2*(12.6+0.29)'
xlw4 vss wwl4 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=12.6 ad='12.6*0.29' as='12.6*0.29' pd='2*(12.6+0.29)' ps='2*(12.6+0.29)'
xlw5 vss wwl5 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=12.6 ad='12.6*0.29' as='12.6*0.29' pd='2*(12.6+0.29)' ps='2*(12.6+0.29)'
xlw6 vss wwl6 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=12.6 ad='12.6*0.29' as='12.6*0.29' pd='2*(12.6+0.29)' ps='2*(12.6+0.29)'
xlw7 vss wwl7 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=12.6 ad='12.6*0.29' as='12.6*0.29' pd='2*(12.6+0.29)' ps='2*(12.6+0.29)'
xlw8 vss wwl8 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=12.6 ad='12.6*0.29' as='12.6*0.29' pd='2*(12.6+0.29)' ps='2*(12.6+0.29)'
xlw9 vss wwl9 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=12.6 ad='12.6*0.29' as='12.6*0.29' pd='2*(12.6+0.29)' ps='2*(12.6+0.29)'
xlw10 vss wwl10 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=12.6 ad='12.6*0.29' as='12.6*0.29' pd='2*(12.6+0.29)' ps='2*(12.6+0.29)'
xlw11 vss wwl11 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=12.6 ad='12.6*0.29' as='12.6*0.29' pd='2*(12.6+0.29)' ps='2*(12.6+0.29)'
xlw12 vss wwl12 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=12.6 ad='12.6*0.29' as='12.6*0.29' pd='2*(12.6+0.29)' ps='2*(12.6+0.29)'
xlw13 vss wwl13 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=12.6 ad='12.6*0.29' as='12.6*0.29' pd='2*(12.6+0.29)' ps='2*(12.6+0.29)'
xlw14 vss wwl14 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=12.6 ad='12.6*0.29' as='12.6*0.29' pd='2*(12.6+0.29)' ps='2*(12.6+0.29)'
xlw15 vss wwl15 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=12.6 ad='12.6*0.29' as='12.6*0.29' pd='2*(12.6+0.29)' ps='2*(12.6+0.29)'
* pre_c_n: 15 rbl precharge pfets 0.42/0.15 and 15 senses' pre_c inverters (pfet 0.42/0.18, nfet 0.42/0.15)
xlpp vdd pre_c_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=6.3 ad='6.3*0.29' as='6.3*0.29' pd='2*(6.3+0.29)' ps='2*(6.3+0.29)'
xlpi vdd pre_c_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.18 w=6.3 ad='6.3*0.29' as='6.3*0.29' pd='2*(6.3+0.29)' ps='2*(6.3+0.29)'
xlpn vss pre_c_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 ad='6.3*0.29' as='6.3*0.29' pd='2*(6.3+0.29)' ps='2*(6.3+0.29)'
* wen_c: 30 write-bitline precharge pfets 0.42/0.15 and 30 write-driver enable nfets 0.84/0.15
xlwp vdd wen_c vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=12.6 ad='12.6*0.29' as='12.6*0.29' pd='2*(12.6+0.29)' ps='2*(12.6+0.29)'
xlwn vss wen_c vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=25.2 ad='25.2*0.29' as='25.2*0.29' pd='2*(25.2+0.29)' ps='2*(25.2+0.29)'
* sae: 15 senses' clock inverters (pfet 0.42/0.18, nfet 0.42/0.15)
xlsp vdd sae vdd vdd sky130_fd_pr__pfet_01v8 l=0.18 w=6.3 ad='6.3*0.29' as='6.3*0.29' pd='2*(6.3+0.29)' ps='2*(6.3+0.29)'
xlsn vss sae vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 ad='6.3*0.29' as='6.3*0.29' pd='2*(6.3+0.29)' ps='2*(6.3+0.29)'
* The three column-wide lines run past 16 columns, 93 um at 0.2 fF/um (estimate, as the wordlines in rowdec).
cwpre pre_c_n vss 18.6f
cwwen wen_c vss 18.6f
cwsae sae vss 18.6f
.ends shortbench
