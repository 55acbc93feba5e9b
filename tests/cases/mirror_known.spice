* mirror_p stand-in with a known ratio: a diode of 4 fingers against an output of 17 identical fingers, so with
* the output held at the diode voltage Iout = 17/16 * 4 Iref and the ratio error is +6.25 %.
.subckt mirror_p ref out vdd
xref1 ref ref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1
xref2 ref ref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1
xref3 ref ref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1
xref4 ref ref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1
xout1 out ref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1
xout2 out ref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1
xout3 out ref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1
xout4 out ref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1
xout5 out ref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1
xout6 out ref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1
xout7 out ref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1
xout8 out ref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1
xout9 out ref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1
xout10 out ref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1
xout11 out ref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1
xout12 out ref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1
xout13 out ref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1
xout14 out ref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1
xout15 out ref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1
xout16 out ref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1
xout17 out ref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1
.ends
