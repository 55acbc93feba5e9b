* a DAC cell with every control port but without xp
.subckt dac
+ xn vrefp vrefn vcm vdd vss en_8 en_7 en_6 en_5 en_4 en_3 en_2 en_1 en_0 d_8 d_7 d_6 d_5 d_4 d_3 d_2 d_1 d_0
+ trim_2 trim_1 trim_0 smp smp_ok
c_xn xn vcm 1f
.ends
