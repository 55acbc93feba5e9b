* three levels of subckt with wiring, a MIM and a switch, for the node names that flatten gives
.subckt leaf top bottom
xc0 top mid sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6
r1 mid bottom 12.5
.ends
.subckt inner p q
xb p n leaf
c2 n q 2.2f
xm q p n gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
.ends
.subckt dac a b
xa a b inner
c3 a 0 3.1f
.ends
