* one side of a split array cut down to X (xp) and Y, one trim capacitor on t, values in fF
.subckt bridge xp main sub vcm
c_main xp main 32.4f
c_sub y sub 15.7f
c_bridge xp y 2.13f
c_trim xp t 0.41f
c_wire y 0 3.9e-15
r_trim t t_stub 0.02
.ends
