* unitarray in the form Magic extracts it, one MIM a group with unequal sizes, the bridge as its own MIM from x to y, and wiring of unequal values
.subckt unitarray x y m16 m8 m4 m2 m1 s8 s4 s2 s1 vss
X0 x m16 sky130_fd_pr__cap_mim_m3_1 l=30.4 w=30.4
X1 x m8 sky130_fd_pr__cap_mim_m3_1 l=15.2 w=30.4
X2 x m4 sky130_fd_pr__cap_mim_m3_1 l=15.2 w=15.2
X3 x m2 sky130_fd_pr__cap_mim_m3_1 l=7.6 w=15.2
X4 x m1 sky130_fd_pr__cap_mim_m3_1 l=7.6 w=7.6
X5 x y sky130_fd_pr__cap_mim_m3_1 l=7.35 w=7.35
X6 y s8 sky130_fd_pr__cap_mim_m3_1 l=15.2 w=30.4
X7 y s4 sky130_fd_pr__cap_mim_m3_1 l=15.2 w=15.2
X8 y s2 sky130_fd_pr__cap_mim_m3_1 l=7.6 w=15.2
X9 y s1 sky130_fd_pr__cap_mim_m3_1 l=7.6 w=7.6
X10 vss vss sky130_fd_pr__cap_mim_m3_1 l=7.6 w=7.6
Cw0 m1 x 3.0e-15
Cw1 x m16 1.5e-15
Cw2 s2 y 0.8e-15
Cw3 m1 m2 2.0e-15
Cw4 s1 x 0.3e-15
Cw5 m4 vss 5.0e-15
Cw6 x y 1.2e-15
Cw7 y m8 0.21f
Cw8 y untied_substrate 3.5e-15
Cw9 y x 450a
.ends
