* Column loads of one generator, 320 columns of about 38 fF a ramp
.subckt ramp_load ramp1 ramp2 ramp3 ramp4 vss

* RAMP 1
xload1_0 ramp1 vss sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1
xload1_1 ramp1 vss sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1
xload1_2 ramp1 vss sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1
xload1_3 ramp1 vss sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1
xload1_4 ramp1 vss sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1
xload1_5 ramp1 vss sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1
xload1_6 ramp1 vss sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1
xload1_7 ramp1 vss sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1

* RAMP 2
xload2_0 ramp2 vss sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1
xload2_1 ramp2 vss sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1
xload2_2 ramp2 vss sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1
xload2_3 ramp2 vss sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1
xload2_4 ramp2 vss sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1
xload2_5 ramp2 vss sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1
xload2_6 ramp2 vss sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1
xload2_7 ramp2 vss sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1

* RAMP 3
xload3_0 ramp3 vss sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1
xload3_1 ramp3 vss sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1
xload3_2 ramp3 vss sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1
xload3_3 ramp3 vss sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1
xload3_4 ramp3 vss sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1
xload3_5 ramp3 vss sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1
xload3_6 ramp3 vss sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1
xload3_7 ramp3 vss sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1

* RAMP 4
xload4_0 ramp4 vss sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1
xload4_1 ramp4 vss sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1
xload4_2 ramp4 vss sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1
xload4_3 ramp4 vss sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1
xload4_4 ramp4 vss sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1
xload4_5 ramp4 vss sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1
xload4_6 ramp4 vss sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1
xload4_7 ramp4 vss sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1
.ends
