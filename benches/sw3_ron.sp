sw3 on-resistance of each switch, controls static
* Each bottom plate is forced 10 mV off the level its switch holds, so R = 10 mV / I.

vdd vdd 0 {vdd}
vrefp vrefp 0 {vdd}
vrefn vrefn 0 0
vcm vcm 0 {vdd/2}
vhigh high 0 {vdd}

* MSB CELL
xm0 0 0 bm0 vrefp vrefn vcm vdd 0 m0_s0 m0_ref 0 sw3_msb
vm0 bm0 0 {vdd/2 + 0.01}
xm1 high high bm1 vrefp vrefn vcm vdd 0 m1_s0 m1_ref 0 sw3_msb
vm1 bm1 0 {vdd - 0.01}
xm2 high 0 bm2 vrefp vrefn vcm vdd 0 m2_s0 m2_ref 0 sw3_msb
vm2 bm2 0 0.01

* LSB CELL
xl0 0 0 bl0 vrefp vrefn vcm vdd 0 l0_s0 l0_ref 0 sw3_lsb
vl0 bl0 0 {vdd/2 + 0.01}
xl1 high high bl1 vrefp vrefn vcm vdd 0 l1_s0 l1_ref 0 sw3_lsb
vl1 bl1 0 {vdd - 0.01}
xl2 high 0 bl2 vrefp vrefn vcm vdd 0 l2_s0 l2_ref 0 sw3_lsb
vl2 bl2 0 0.01

.control
op
let r0_msb = -0.01 / i(vm0)
echo "r0_msb = $&r0_msb"
let r1_msb = 0.01 / i(vm1)
echo "r1_msb = $&r1_msb"
let r2_msb = -0.01 / i(vm2)
echo "r2_msb = $&r2_msb"
let r0_lsb = -0.01 / i(vl0)
echo "r0_lsb = $&r0_lsb"
let r1_lsb = 0.01 / i(vl1)
echo "r1_lsb = $&r1_lsb"
let r2_lsb = -0.01 / i(vl2)
echo "r2_lsb = $&r2_lsb"
.endc
.end
