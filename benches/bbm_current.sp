sw3 break-before-make read from device currents, schematic only
* The bbm stimulus with a bleed resistor on each bottom plate to VDD/4, so whichever switch holds the plate
* carries current. A switch conducts while the sum of its fingers' drain currents exceeds a tenth of the
* bleed current at VCM. The finger names exist only in the schematic, so run this with --schematic.

vdd vdd 0 {vdd}
vrefp vrefp 0 {vdd}
vrefn vrefn 0 0
vcm vcm 0 {vdd/2}
vbleed bleed 0 {vdd/4}
ven en 0 pwl(0 0 10n 0 10.1n {vdd} 30n {vdd} 30.1n 0 50n 0 50.1n {vdd} 70n {vdd} 70.1n 0)
vd d 0 pwl(0 {vdd} 40n {vdd} 40.1n 0)

* Each bleed keeps the plate time constant at 12 ns, so the plate moves less than 5 % of a step in a 500 ps gap.
xmsb en d bmsb vrefp vrefn vcm vdd 0 msb_s0 msb_ref 0 sw3_msb
cmsb bmsb vcm 1.92p
rmsb bmsb imsb 6.25k
vimsb imsb bleed 0
xlsb en d blsb vrefp vrefn vcm vdd 0 lsb_s0 lsb_ref 0 sw3_lsb
clsb blsb vcm 120f
rlsb blsb ilsb 100k
vilsb ilsb bleed 0

.control
save v(en) v(d) v(vrefp)
save i(vimsb)
save @m.xmsb.xs0n.xm0.msky130_fd_pr__nfet_g5v0d10v5[id]
save @m.xmsb.xs0n.xm1.msky130_fd_pr__nfet_g5v0d10v5[id]
save @m.xmsb.xs0n.xm2.msky130_fd_pr__nfet_g5v0d10v5[id]
save @m.xmsb.xs0n.xm3.msky130_fd_pr__nfet_g5v0d10v5[id]
save @m.xmsb.xs0n.xm4.msky130_fd_pr__nfet_g5v0d10v5[id]
save @m.xmsb.xs0n.xm5.msky130_fd_pr__nfet_g5v0d10v5[id]
save @m.xmsb.xs0n.xm6.msky130_fd_pr__nfet_g5v0d10v5[id]
save @m.xmsb.xs0n.xm7.msky130_fd_pr__nfet_g5v0d10v5[id]
save @m.xmsb.xs0p.xm0.msky130_fd_pr__pfet_g5v0d10v5[id]
save @m.xmsb.xs0p.xm1.msky130_fd_pr__pfet_g5v0d10v5[id]
save @m.xmsb.xs0p.xm2.msky130_fd_pr__pfet_g5v0d10v5[id]
save @m.xmsb.xs0p.xm3.msky130_fd_pr__pfet_g5v0d10v5[id]
save @m.xmsb.xs0p.xm4.msky130_fd_pr__pfet_g5v0d10v5[id]
save @m.xmsb.xs0p.xm5.msky130_fd_pr__pfet_g5v0d10v5[id]
save @m.xmsb.xs0p.xm6.msky130_fd_pr__pfet_g5v0d10v5[id]
save @m.xmsb.xs0p.xm7.msky130_fd_pr__pfet_g5v0d10v5[id]
save @m.xmsb.xs1.xm0.msky130_fd_pr__pfet_g5v0d10v5[id]
save @m.xmsb.xs1.xm1.msky130_fd_pr__pfet_g5v0d10v5[id]
save @m.xmsb.xs1.xm2.msky130_fd_pr__pfet_g5v0d10v5[id]
save @m.xmsb.xs1.xm3.msky130_fd_pr__pfet_g5v0d10v5[id]
save @m.xmsb.xs1.xm4.msky130_fd_pr__pfet_g5v0d10v5[id]
save @m.xmsb.xs1.xm5.msky130_fd_pr__pfet_g5v0d10v5[id]
save @m.xmsb.xs1.xm6.msky130_fd_pr__pfet_g5v0d10v5[id]
save @m.xmsb.xs1.xm7.msky130_fd_pr__pfet_g5v0d10v5[id]
save @m.xmsb.xs2.xm0.msky130_fd_pr__nfet_g5v0d10v5[id]
save @m.xmsb.xs2.xm1.msky130_fd_pr__nfet_g5v0d10v5[id]
save @m.xmsb.xs2.xm2.msky130_fd_pr__nfet_g5v0d10v5[id]
save @m.xmsb.xs2.xm3.msky130_fd_pr__nfet_g5v0d10v5[id]
save i(vilsb)
save @m.xlsb.xs0n.xm0.msky130_fd_pr__nfet_g5v0d10v5[id]
save @m.xlsb.xs0p.xm0.msky130_fd_pr__pfet_g5v0d10v5[id]
save @m.xlsb.xs1.xm0.msky130_fd_pr__pfet_g5v0d10v5[id]
save @m.xlsb.xs2.xm0.msky130_fd_pr__nfet_g5v0d10v5[id]
tran 2p 90n 0 5p
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata bbm_current.data v(en) v(d) v(vrefp) i(vimsb) @m.xmsb.xs0n.xm0.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xmsb.xs0n.xm1.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xmsb.xs0n.xm2.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xmsb.xs0n.xm3.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xmsb.xs0n.xm4.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xmsb.xs0n.xm5.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xmsb.xs0n.xm6.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xmsb.xs0n.xm7.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xmsb.xs0p.xm0.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xmsb.xs0p.xm1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xmsb.xs0p.xm2.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xmsb.xs0p.xm3.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xmsb.xs0p.xm4.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xmsb.xs0p.xm5.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xmsb.xs0p.xm6.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xmsb.xs0p.xm7.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xmsb.xs1.xm0.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xmsb.xs1.xm1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xmsb.xs1.xm2.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xmsb.xs1.xm3.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xmsb.xs1.xm4.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xmsb.xs1.xm5.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xmsb.xs1.xm6.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xmsb.xs1.xm7.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xmsb.xs2.xm0.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xmsb.xs2.xm1.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xmsb.xs2.xm2.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xmsb.xs2.xm3.msky130_fd_pr__nfet_g5v0d10v5[id] i(vilsb) @m.xlsb.xs0n.xm0.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xlsb.xs0p.xm0.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xlsb.xs1.xm0.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xlsb.xs2.xm0.msky130_fd_pr__nfet_g5v0d10v5[id]
.endc
.end
