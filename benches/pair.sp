matchedpair_n input offset, drains held at VDD/2 and 10 uA a side
* Gate A holds VDD/2 and gate B is swept about it. The offset is V(gb) - V(ga) where the two drain currents
* are equal, so a pair whose half A conducts more at equal gates reads positive.

vga ga 0 {vdd/2}
vdiff gb ga 0
vda da 0 {vdd/2}
vdb db 0 {vdd/2}
itail s 0 20u
xdut da db ga gb s 0 matchedpair_n

.control
* A 100 uV step places the crossing to better than 0.001 uV by linear interpolation, and the post script
* checks that bound against the curvature of every sweep it reads.
dc vdiff -15m 15m 100u
let vdiff = v(gb) - v(ga)
let ia = -i(vda)
let ib = -i(vdb)
set wr_singlescale
set wr_vecnames
* Fifteen digits keep the rounding of the written currents (about 1 nV of offset at the default nine) out of the figure.
option numdgt=15
wrdata pair.data vdiff ia ib
.endc
.end
