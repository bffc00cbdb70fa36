* tiny: cells of v2spice_kit.spice, written by rtl/v2spice.tcl from v2spice_small.v (a generated file)
.subckt tiny clk rst_n a b y q vddc vss
X_1_ a b vss vss vddc vddc _0_ sky130_fd_sc_hd__nand2_1
X_2_ _0_ vss vss vddc vddc t_1_ sky130_fd_sc_hd__inv_1
Xr_q_reg clk t_1_ rst_n vss vss vddc vddc q nc_r_q_reg_Q_N sky130_fd_sc_hd__dfrbp_1
X_3_ clk q rst_n a b rst_n vss vss vddc vddc u_x y sky130_fd_sc_hd__sdfbbn_1
.ends tiny
