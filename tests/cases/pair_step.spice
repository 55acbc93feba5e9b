* matchedpair_n stand-in with a known offset: a source of step_a in series with gate A and one of step_b with
* gate B, both inside the cell, so half A sees V(ga) + step_a.
.subckt matchedpair_n da db ga gb s vss step_a=1m step_b=0
vstepa gate_a ga {step_a}
vstepb gate_b gb {step_b}
xa1 da gate_a s vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
xa2 da gate_a s vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
xb1 db gate_b s vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
xb2 db gate_b s vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
xdummy1 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
xdummy2 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
.ends
