* BAUM: the other 15 columns as gate loads on the lines that they share with one column
.subckt column_loads rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ pre_c_n pre_c wen_c sae saeb vdd vss
* One kit device a line, as wide as the 15 columns' gates together and its channel on its rail, so that its
* gate capacitance follows the kit's model over the whole swing.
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
* pre_c_n: 15 rbl precharge pfets 0.42/0.15
xlpp vdd pre_c_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=6.3 ad='6.3*0.29' as='6.3*0.29' pd='2*(6.3+0.29)' ps='2*(6.3+0.29)'
* pre_c: 15 sense headers 1.26/0.18
xlph vdd pre_c vdd vdd sky130_fd_pr__pfet_01v8 l=0.18 w=18.9 ad='18.9*0.29' as='18.9*0.29' pd='2*(18.9+0.29)' ps='2*(18.9+0.29)'
* wen_c: 30 write-bitline precharge pfets 0.42/0.15 and 30 write-driver enable nfets 0.84/0.15
xlwp vdd wen_c vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=12.6 ad='12.6*0.29' as='12.6*0.29' pd='2*(12.6+0.29)' ps='2*(12.6+0.29)'
xlwn vss wen_c vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=25.2 ad='25.2*0.29' as='25.2*0.29' pd='2*(25.2+0.29)' ps='2*(25.2+0.29)'
* sae and saeb: in each of 15 latches one nfet 0.42/0.15 and one pfet 0.42/0.18 on each line
xlsp vdd sae vdd vdd sky130_fd_pr__pfet_01v8 l=0.18 w=6.3 ad='6.3*0.29' as='6.3*0.29' pd='2*(6.3+0.29)' ps='2*(6.3+0.29)'
xlsn vss sae vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 ad='6.3*0.29' as='6.3*0.29' pd='2*(6.3+0.29)' ps='2*(6.3+0.29)'
xlbp vdd saeb vdd vdd sky130_fd_pr__pfet_01v8 l=0.18 w=6.3 ad='6.3*0.29' as='6.3*0.29' pd='2*(6.3+0.29)' ps='2*(6.3+0.29)'
xlbn vss saeb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 ad='6.3*0.29' as='6.3*0.29' pd='2*(6.3+0.29)' ps='2*(6.3+0.29)'
* column-wide lines: 93 um at 0.2 fF/um each, an estimate as for the wordlines in rowdec
cwpre pre_c_n vss 18.6f
cwprc pre_c vss 18.6f
cwwen wen_c vss 18.6f
cwsae sae vss 18.6f
cwsaeb saeb vss 18.6f
.ends column_loads
