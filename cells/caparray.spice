.subckt caparray vsf va vdiff vss

* C1, fifteen 4x4 um units of 34.4 fF for matching
XC1u00 va vsf sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC1u01 va vsf sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC1u02 va vsf sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC1u03 va vsf sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC1u04 va vsf sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC1u05 va vsf sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC1u06 va vsf sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC1u07 va vsf sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC1u08 va vsf sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC1u09 va vsf sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC1u10 va vsf sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC1u11 va vsf sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC1u12 va vsf sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC1u13 va vsf sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC1u14 va vsf sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* C2, one unit at the centre
XC2 va vdiff sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* dummy ring around the 4x4 array
XCd00 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCd01 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCd02 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCd03 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCd04 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCd05 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCd06 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCd07 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCd08 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCd09 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCd10 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCd11 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCd12 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCd13 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCd14 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCd15 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCd16 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCd17 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCd18 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCd19 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4

.ends caparray
