* A DAC cell without its trim_2..0 ports, written for tests/test_weights.py and not generated.
.SUBCKT dac
+ xp xn vrefp vrefn vcm vdd vss en_8 en_7 en_6 en_5 en_4 en_3 en_2 en_1 en_0 d_8 d_7 d_6 d_5 d_4 d_3 d_2 d_1 d_0 smp smp_ok
r_xp xp vcm 1e12
r_xn xn vcm 1e12
.ENDS
