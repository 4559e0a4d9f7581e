* small, 9 kit cells from netlist_small.v
.subckt small clk rst_n d[0] d[1] q flag zero count[0] count[1] VDD VSS
X_10_ clk _1_ rst_n VSS VSS VDD VDD state[0] sky130_fd_sc_hd__dfrtp_1
X_11_ d[0] d[1] VSS VSS VDD VDD _1_ sky130_fd_sc_hd__nand2_1
X_12_ state[0] VSS VSS VDD VDD q sky130_fd_sc_hd__inv_1
X_13_ clk VDD VSS VSS VDD VDD flag _13__Q_N_open sky130_fd_sc_hd__dfxbp_1
X_14_ VSS VSS VDD VDD _2_ _14__LO_open sky130_fd_sc_hd__conb_1
X_15_ _2_ state[0] VSS VSS VDD VDD count[1] sky130_fd_sc_hd__and2_1
XFILLER_0_2 VSS VSS VDD VDD sky130_fd_sc_hd__decap_3
Xtie_zero VSS VSS VDD VDD tie_zero_HI_open zero sky130_fd_sc_hd__conb_1
Xtie_count_0_ VSS VSS VDD VDD count[0] tie_count_0__LO_open sky130_fd_sc_hd__conb_1
.ends small
