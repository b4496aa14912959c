* match_cap with each side as one unit at m=4
.subckt match_cap bp ap bn an VSS
XCP_1 bp ap sky130_fd_pr__cap_mim_m3_1 m=4 w=10 l=10
XCN_1 bn an sky130_fd_pr__cap_mim_m3_1 m=4 w=10 l=10
.ends match_cap
