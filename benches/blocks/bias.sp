allband_bias block testbench
* ----------------------------------------------------------------------------
* bias.sp    bias generator levels, currents and margins
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Corner, temperature and supply
* ----------------------------------------------------------------------------
* tools/crossings.py rewrites these three lines to run the bench elsewhere.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vsupply = 1.8

.include circuit/allband_bias.spice
.include circuit/allband_cg.spice
.option num_threads=1

* ----------------------------------------------------------------------------
* Supply, reference and device under test
* ----------------------------------------------------------------------------
* Apart from the VG1 replica, the bias lines drive only gates and MIM
* capacitors in the amplifier. The replica, M1R on its cascode M2RA, is drawn
* beside M1 in allband_cg, so the CG stage closes VG1's loop here, in HG with
* P on the stage's supply (L1 at DC) and C grounded, as C_G1 alone faces it.
* The stage has its own zero source, which keeps it out of the supply
* current. B then sits where it does in the amplifier, for VB5's cascode.
vdd    vdd    0      {vsupply}
iref   vdd    iref   100u
xdut   iref   vg1    vcas   vb5    vbn    s1r    d1r    0      vdd    0      allband_bias
* VB5's replica and its cascode, as in allband_core
xmc5   vb5    b      d5r    0      sky130_fd_pr__nfet_01v8 w=5   l=0.15 nf=1 ad=1.425 as=1.425 pd=10.57 ps=10.57
xm5r   d5r    vb5    0      0      sky130_fd_pr__nfet_01v8 w=5.5 l=0.15 nf=1 ad=1.5675 as=1.5675 pd=11.57 ps=11.57
vcg    vdd    vddcg  0
xcg    a      0      vg1    vcas   s1r    b      vddcg  0      g1     d1     d1ra   n1     vddcg  0      allband_cg

.control
op

* bias levels
let vdd_v = v(vdd)
let vg1_v = v(vg1)
let vcas_v = v(vcas)
let vb5_v = v(vb5)
let vbn_v = v(vbn)
let vg1_below_limit_v = v(vdd) - 0.2 - v(vg1)
let vcas_below_limit_v = v(vdd) - 0.2 - v(vcas)
let vb5_below_limit_v = v(vdd) - 0.2 - v(vb5)
let vbn_below_limit_v = v(vdd) - 0.2 - v(vbn)
let vd1r_v = v(d1r)
let var_v = v(xdut.ar)
let vs1r_v = v(s1r)
let vd1ra_v = v(d1ra)
print vdd_v vg1_v vcas_v vb5_v vbn_v vd1r_v var_v vs1r_v vd1ra_v
print vg1_below_limit_v vcas_below_limit_v vb5_below_limit_v vbn_below_limit_v

* replica currents
let i_mp0_ua = abs(@m.xdut.xmp0.msky130_fd_pr__pfet_01v8[id]) * 1e6
let i_mp1_ua = abs(@m.xdut.xmp1.msky130_fd_pr__pfet_01v8[id]) * 1e6
let i_mp2_ua = abs(@m.xdut.xmp2.msky130_fd_pr__pfet_01v8[id]) * 1e6
let i_mp3_ua = abs(@m.xdut.xmp3.msky130_fd_pr__pfet_01v8[id]) * 1e6
let i_mp4_ua = abs(@m.xdut.xmp4.msky130_fd_pr__pfet_01v8[id]) * 1e6
let i_supply_ua = (-vdd#branch - vcg#branch) * 1e6
* M1 runs six of M1R's fingers
let i1_replica_ma = 6 * @m.xcg.xm1r.msky130_fd_pr__nfet_01v8[id] * 1e3
print i_mp0_ua i_mp1_ua i_mp2_ua i_mp3_ua i_mp4_ua i_supply_ua i1_replica_ma

* saturation margins, |VDS| less |Vdsat|
let margin_mn1_v = abs(@m.xdut.xmn1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmn1.msky130_fd_pr__nfet_01v8[vdsat])
let margin_mp1_v = abs(@m.xdut.xmp1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmp1.msky130_fd_pr__pfet_01v8[vdsat])
let margin_mp2_v = abs(@m.xdut.xmp2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmp2.msky130_fd_pr__pfet_01v8[vdsat])
let margin_mp3_v = abs(@m.xdut.xmp3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmp3.msky130_fd_pr__pfet_01v8[vdsat])
let margin_mp4_v = abs(@m.xdut.xmp4.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmp4.msky130_fd_pr__pfet_01v8[vdsat])
print margin_mn1_v margin_mp1_v margin_mp2_v margin_mp3_v margin_mp4_v
.endc
.end
