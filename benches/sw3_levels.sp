sw3 bottom plate through VCM, VREFP, VCM, VREFN and back to VCM
* Each cell drives its own capacitor, 120 fF a unit, whose other plate holds VCM.

vdd vdd 0 {vdd}
vrefp vrefp 0 {vdd}
vrefn vrefn 0 0
vcm vcm 0 {vdd/2}
ven en 0 pwl(0 0 20n 0 20.2n {vdd} 60n {vdd} 60.2n 0 100n 0 100.2n {vdd} 140n {vdd} 140.2n 0)
vd d 0 pwl(0 {vdd} 80n {vdd} 80.2n 0)

xmsb en d bmsb vrefp vrefn vcm vdd 0 msb_s0 msb_ref 0 sw3_msb
cmsb bmsb vcm 1.92p
xlsb en d blsb vrefp vrefn vcm vdd 0 lsb_s0 lsb_ref 0 sw3_lsb
clsb blsb vcm 120f

.control
tran 20p 180n
foreach cell msb lsb
  meas tran vcm_start_$cell find v(b$cell) at=19n
  meas tran vrefp_$cell find v(b$cell) at=59n
  meas tran vcm_mid_$cell find v(b$cell) at=99n
  meas tran vrefn_$cell find v(b$cell) at=139n
  meas tran vcm_end_$cell find v(b$cell) at=179n
end
let vsup = mean(v(vdd))
let half = vsup / 2
let errors = vector(10)
let errors[0] = abs(vcm_start_msb - half)
let errors[1] = abs(vrefp_msb - vsup)
let errors[2] = abs(vcm_mid_msb - half)
let errors[3] = abs(vrefn_msb)
let errors[4] = abs(vcm_end_msb - half)
let errors[5] = abs(vcm_start_lsb - half)
let errors[6] = abs(vrefp_lsb - vsup)
let errors[7] = abs(vcm_mid_lsb - half)
let errors[8] = abs(vrefn_lsb)
let errors[9] = abs(vcm_end_lsb - half)
let level_err_mv = 1000 * vecmax(errors)
echo "level_err_mv = $&level_err_mv"
.endc
.end
