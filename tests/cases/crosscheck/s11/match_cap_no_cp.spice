* match_cap without its P-side units
.subckt match_cap bp ap bn an VSS
XCN_1 bn an sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCN_2 bn an sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCN_3 bn an sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCN_4 bn an sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends match_cap
