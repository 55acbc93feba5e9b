mirror_p 1:4 ratio at 10 uA in, output held at the diode voltage

vdd vdd 0 {vdd}
xdut ref out vdd mirror_p

* SENSE SOURCES
vref ref sink 0
isink sink 0 10u
vout out hold 0
ehold hold 0 ref 0 1

.control
op
let iref = i(vref)
let iout = i(vout)
set wr_singlescale
set wr_vecnames
option numdgt=15
wrdata mirror.data iref iout
.endc
.end
