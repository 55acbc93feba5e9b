* a cell in the form Magic extracts it, each supply and the signal a in pieces joined by wiring resistors
.subckt cell a b vdd vss
R0 vdd__p1 vdd 0.02
R1 vdd vdd__p2 4.1e12
R2 vss__p1 vss 0.02
R3 vss vss__p2 4.1e12
R4 a__1 a 0.05
R5 a__2 a__1 1.3
C0 a__1 vdd__p1 0.45f
C1 a__2 vss__p2 0.31f
C2 b vdd__p2 1.2e-16
C3 vdd__p1 vss__p1 2.2f
C4 vdd__p1 vdd__p2 0.07f
X0 a__1 b vss__p1 vss__p1 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
.ends
