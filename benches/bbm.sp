sw3 break-before-make: bottom plate through VCM, VREFP, VCM, VREFN and back to VCM
* Each cell drives its own capacitor, 120 fF a unit, whose other plate holds VCM. The post script applies
* the conduction rule to the switch gates, the bottom plate and the thresholds of the replica devices.

vdd vdd 0 {vdd}
vrefp vrefp 0 {vdd}
vrefn vrefn 0 0
vcm vcm 0 {vdd/2}
ven en 0 pwl(0 0 10n 0 10.1n {vdd} 30n {vdd} 30.1n 0 50n 0 50.1n {vdd} 70n {vdd} 70.1n 0)
vd d 0 pwl(0 {vdd} 40n {vdd} 40.1n 0)

xmsb en d bmsb vrefp vrefn vcm vdd 0 msb_s0 msb_ref 0 sw3_msb
cmsb bmsb vcm 1.92p
xlsb en d blsb vrefp vrefn vcm vdd 0 lsb_s0 lsb_ref 0 sw3_lsb
clsb blsb vcm 120f

* REPLICAS
* One finger of each switch, gate on source, 50 mV across the channel. The source follows the switch's
* lower terminal (NMOS) or higher terminal (PMOS), so each replica has its switch's source-bulk bias.
.subckt replica_n top other vss w=1
bs s 0 v=min(v(top), v(other))
bd d 0 v=v(s) + 0.05
xm d s s vss sky130_fd_pr__nfet_g5v0d10v5 w={w} l=0.5
.ends
.subckt replica_p top other vdd w=1
bs s 0 v=max(v(top), v(other))
bd d 0 v=v(s) - 0.05
xm d s s vdd sky130_fd_pr__pfet_g5v0d10v5 w={w} l=0.5
.ends
xrmsb_s0n bmsb vcm 0 replica_n w=2
xrmsb_s0p bmsb vcm vdd replica_p w=2
xrmsb_s1 bmsb vrefp vdd replica_p w=2
xrmsb_s2 bmsb vrefn 0 replica_n w=2
xrlsb_s0n blsb vcm 0 replica_n w=1
xrlsb_s0p blsb vcm vdd replica_p w=1
xrlsb_s1 blsb vrefp vdd replica_p w=1
xrlsb_s2 blsb vrefn 0 replica_n w=0.5

.control
save v(en) v(d) v(vcm) v(vrefp) v(vrefn)
save v(bmsb) v(msb_s0) v(xmsb.s0_b) v(xmsb.s1_b) v(xmsb.s2)
save @m.xrmsb_s0n.xm.msky130_fd_pr__nfet_g5v0d10v5[vth]
save @m.xrmsb_s0p.xm.msky130_fd_pr__pfet_g5v0d10v5[vth]
save @m.xrmsb_s1.xm.msky130_fd_pr__pfet_g5v0d10v5[vth]
save @m.xrmsb_s2.xm.msky130_fd_pr__nfet_g5v0d10v5[vth]
save v(blsb) v(lsb_s0) v(xlsb.s0_b) v(xlsb.s1_b) v(xlsb.s2)
save @m.xrlsb_s0n.xm.msky130_fd_pr__nfet_g5v0d10v5[vth]
save @m.xrlsb_s0p.xm.msky130_fd_pr__pfet_g5v0d10v5[vth]
save @m.xrlsb_s1.xm.msky130_fd_pr__pfet_g5v0d10v5[vth]
save @m.xrlsb_s2.xm.msky130_fd_pr__nfet_g5v0d10v5[vth]
tran 2p 90n 0 5p
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata bbm.data v(en) v(d) v(vcm) v(vrefp) v(vrefn) v(bmsb) v(msb_s0) v(xmsb.s0_b) v(xmsb.s1_b) v(xmsb.s2) @m.xrmsb_s0n.xm.msky130_fd_pr__nfet_g5v0d10v5[vth] @m.xrmsb_s0p.xm.msky130_fd_pr__pfet_g5v0d10v5[vth] @m.xrmsb_s1.xm.msky130_fd_pr__pfet_g5v0d10v5[vth] @m.xrmsb_s2.xm.msky130_fd_pr__nfet_g5v0d10v5[vth] v(blsb) v(lsb_s0) v(xlsb.s0_b) v(xlsb.s1_b) v(xlsb.s2) @m.xrlsb_s0n.xm.msky130_fd_pr__nfet_g5v0d10v5[vth] @m.xrlsb_s0p.xm.msky130_fd_pr__pfet_g5v0d10v5[vth] @m.xrlsb_s1.xm.msky130_fd_pr__pfet_g5v0d10v5[vth] @m.xrlsb_s2.xm.msky130_fd_pr__nfet_g5v0d10v5[vth]
.endc
.end
