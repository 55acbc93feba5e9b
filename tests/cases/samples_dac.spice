* two MSB plates on X of each side, for the network cache key only
.subckt dac xp xn vrefp vrefn vcm vdd vss smp smp_ok en_0 d_0 trim_0
c_p xp p_8 64f
c_n xn n_8 64f
.ends
