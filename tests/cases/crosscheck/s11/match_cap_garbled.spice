* match_cap: written by nitile from specs/match_cap.tcl
.subckt match_cap bp ap bn an VSS
XCP_1 bp ap sky130_fd_pr__cap_mim_m3_1 w=10x l=10
XCP_2 bp ap sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCP_3 bp ap sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCP_4 bp ap sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCN_1 bn an sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCN_2 bn an sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCN_3 bn an sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCN_4 bn an sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends match_cap
