* cells that the network reader must refuse, one fault each
.subckt no_value a b
c1 a b
.ends
.subckt dotted_value a b
c1 a b 1.0.3f
.ends
.subckt lettered_value a b
c1 a b 1.0x
.ends
.subckt resistor_no_value a b
r1 a b
.ends
.subckt negative a b
c1 a b -2f
.ends
.subckt mim_letters a b
xc1 a b sky130_fd_pr__cap_mim_m3_1 w=abc l=4
.ends
.subckt mim_zero a b
xc1 a b sky130_fd_pr__cap_mim_m3_1 w=0 l=4
.ends
.subckt stranger a b
x1 a b opamp
.ends
.subckt inductor a b
l1 a b 1n
.ends
.subckt source a b
v1 a b dc 1
.ends
