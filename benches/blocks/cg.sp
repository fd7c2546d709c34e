allband_cg block testbench
* ----------------------------------------------------------------------------
* cg.sp    allband_cg block testbench
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Corner, temperature and supply
* ----------------------------------------------------------------------------
* tools/crossings.py rewrites these three lines to run the bench elsewhere.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vsupply = 1.8

.include circuit/allband_cg.spice
.include circuit/allband_inv.spice
.include circuit/allband_comb.spice
.include circuit/allband_bias.spice
.include circuit/allband_wires.spice
.include circuit/allband.spice
.include circuit/allband_wells.spice
.include /opt/pdk/sky130A/libs.tech/ngspice/sky130_fd_pr__model__inductors.model.spice
.option num_threads=1

* ----------------------------------------------------------------------------
* Supplies, controls and bias
* ----------------------------------------------------------------------------
vdd    vdd    0      {vsupply}
vmode  mode   0      0
iref   vdd    iref   100u
xbias  iref   vg1    vcas_bias     vb5    vbn    s1r    d1r    mode   vdd    0      allband_bias
* VB5's replica and its cascode, as in allband_core
xmc5   vb5    b      d5r    0      sky130_fd_pr__nfet_01v8 w=5   l=0.15 nf=1 ad=1.425 as=1.425 pd=10.57 ps=10.57
xm5r   d5r    vb5    0      0      sky130_fd_pr__nfet_01v8 w=5.5 l=0.15 nf=1 ad=1.5675 as=1.5675 pd=11.57 ps=11.57

* VCAS passes through a zero source, which the headroom sweep below steps to
* move M2's gate. M2R keeps the bias block's VCAS, but M2RA, drawn beside M1,
* shares the CG stage's VCAS port and moves with M2.
vcas   vcas   vcas_bias 0

* ----------------------------------------------------------------------------
* Source and C_IN
* ----------------------------------------------------------------------------
vsrc   src    0      dc 0 ac 1 sin(0 7.746m 500meg)
rsrc   src    rfin   75
xcin   a      rfin   sky130_fd_pr__cap_mim_m3_1 w=228 l=228

* ----------------------------------------------------------------------------
* Device under test, inverter and peaking
* ----------------------------------------------------------------------------
* The real inverter drives C through L2, so the gm boost and the inverter's
* input load at A are those of the amplifier.
xdut   a      c      vg1    vcas   s1r    b      p      mode   g1     d1     d1ra   n1     vdd    0      allband_cg
xinv   a      x      vbn    g3     g4     vdd    0      allband_inv
xpeak  x      c      p      vdd    0      allband_peaking
xrd    x      c      0      sky130_fd_pr__res_high_po w=5.73 l=2

* ----------------------------------------------------------------------------
* Next stage and load
* ----------------------------------------------------------------------------
* The combiner switches with MODE, as in the amplifier.
xcomb  b      c      vb5    out    mode   g5     g5b    n      vdd    0      allband_comb
xcout  rfout  out    sky130_fd_pr__cap_mim_m3_1 w=212 l=212
rload  rfout  0      75     noisy=0

* ----------------------------------------------------------------------------
* Plates, wells and wiring
* ----------------------------------------------------------------------------
xwires rfin   a      x      c      b      p      out    vg1    vcas   vb5    vbn    s1r
+      n1     g3     g4     g5     g5b    n
+      d1     d1ra   d1r    vdd    0      allband_wires
xwells a      d1     out    n      s1r    d1ra   d1r    vdd    allband_wells

.control
* ----------------------------------------------------------------------------
* Operating point, HG
* ----------------------------------------------------------------------------
save a b p vg1 vcas vdd d1 @r.xpeak.rl1[i]
save @m.xdut.xm1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xm1.msky130_fd_pr__nfet_01v8[gm]
save @m.xdut.xm1.msky130_fd_pr__nfet_01v8[gmbs] @m.xdut.xm1.msky130_fd_pr__nfet_01v8[gds]
save @m.xdut.xm1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xm1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xm2.msky130_fd_pr__nfet_01v8[gm] @m.xdut.xm2.msky130_fd_pr__nfet_01v8[gds]
save @m.xdut.xm2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xm2.msky130_fd_pr__nfet_01v8[vdsat]
op
let i1      = @m.xdut.xm1.msky130_fd_pr__nfet_01v8[id]
let vdsat1  = @m.xdut.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let vdsat2  = @m.xdut.xm2.msky130_fd_pr__nfet_01v8[vdsat]
let i1_ma   = i1*1e3
let ir1_ma  = @r.xpeak.rl1[i]*1e3
let ra_ohm  = @r.xdut.xra.rbody[resistance] + @r.xdut.xra.rhead[resistance]
let rau_ohm = @r.xdut.xrau.rbody[resistance] + @r.xdut.xrau.rhead[resistance]
let r1_ohm  = (v(p) - v(b))/@r.xpeak.rl1[i]
let gm1_ms  = @m.xdut.xm1.msky130_fd_pr__nfet_01v8[gm]*1e3
let gmb1_ms = @m.xdut.xm1.msky130_fd_pr__nfet_01v8[gmbs]*1e3
let gds1_ms = @m.xdut.xm1.msky130_fd_pr__nfet_01v8[gds]*1e3
let gm2_ms  = @m.xdut.xm2.msky130_fd_pr__nfet_01v8[gm]*1e3
let gds2_ms = @m.xdut.xm2.msky130_fd_pr__nfet_01v8[gds]*1e3
let ov1     = @m.xdut.xm1.msky130_fd_pr__nfet_01v8[vds] - vdsat1
let ov2     = @m.xdut.xm2.msky130_fd_pr__nfet_01v8[vds] - vdsat2
let room1   = v(d1) - v(a) - vdsat1 - 0.1
let room2   = v(b) - v(d1) - vdsat2 - 0.15
let vg1_gap = v(vdd) - 0.2 - v(vg1)
let vcas_gap = v(vdd) - 0.2 - v(vcas)
let va      = v(a)
let vd1     = v(d1)
let vb      = v(b)
let vp      = v(p)
let vg1     = v(vg1)
let vcas    = v(vcas)
let vdd_v   = v(vdd)
echo "i1_ma = $&i1_ma"
echo "ir1_ma = $&ir1_ma"
echo "va_v = $&va"
echo "vd1_v = $&vd1"
echo "vb_v = $&vb"
echo "vp_v = $&vp"
echo "vg1_v = $&vg1"
echo "vcas_v = $&vcas"
echo "vg1_below_limit_v = $&vg1_gap"
echo "vcas_below_limit_v = $&vcas_gap"
echo "m1_vds_less_vdsat_v = $&ov1"
echo "m2_vds_less_vdsat_v = $&ov2"
echo "m1_vdsat_v = $&vdsat1"
echo "m2_vdsat_v = $&vdsat2"
echo "m1_drain_headroom_v = $&room1"
echo "b_headroom_v = $&room2"
echo "gm1_ms = $&gm1_ms"
echo "gmb1_ms = $&gmb1_ms"
echo "gds1_ms = $&gds1_ms"
echo "gm2_ms = $&gm2_ms"
echo "gds2_ms = $&gds2_ms"
echo "r1_ohm = $&r1_ohm"
echo "ra_ohm = $&ra_ohm"
echo "rau_ohm = $&rau_ohm"
set vdd_s = "$&vdd_v"

* ----------------------------------------------------------------------------
* VCAS range meeting both headroom rules
* ----------------------------------------------------------------------------
* The sweep steps the zero source in series with VCAS, so M2's gate moves
* from 0.3 V below the bias block's level to 0.3 V above it.
delete all
save d1 a b vdd vcas vcas_bias @m.xdut.xm1.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xm2.msky130_fd_pr__nfet_01v8[vdsat]
dc vcas -0.3 0.3 0.002
let room1 = v(d1) - v(a) - @m.xdut.xm1.msky130_fd_pr__nfet_01v8[vdsat] - 0.1
let room2 = v(b) - v(d1) - @m.xdut.xm2.msky130_fd_pr__nfet_01v8[vdsat] - 0.15
let vcas_top = v(vdd)[0] - 0.2
let step_top = vcas_top - v(vcas_bias)[0]
set step_top_s = "$&step_top"
meas dc vcas_min_v find v(vcas) when room1=0 rise=1
meas dc b_room_at_top_v find room2 at=$step_top_s
echo "vcas_max_v = $&vcas_top"

* ----------------------------------------------------------------------------
* Small signal, HG
* ----------------------------------------------------------------------------
* The board's bond wires are left out. The 1 nH in VSS lowers the whole
* amplifier's S11 at 1.2 GHz by about 0.9 dB, so compare with the core alone.
delete all
save rfin a b
ac lin 1 500meg 500meg
let acg_hg = mag(v(b)/v(a))
set acg_hg_s = "$&acg_hg"
ac dec 50 50meg 1.2g
let s11_hg_db = vecmax(db(2*v(rfin) - 1))
let acg_hg_min = vecmin(mag(v(b)/v(a)))
let acg_hg_max = vecmax(mag(v(b)/v(a)))
echo "s11_hg_db = $&s11_hg_db"
echo "acg_hg = $acg_hg_s"
echo "acg_hg_min = $&acg_hg_min"
echo "acg_hg_max = $&acg_hg_max"
let s11_edge = db(2*v(rfin) - 1)
let last = length(s11_edge) - 1
let s11_50m = s11_edge[0]
let s11_1g2 = s11_edge[last]
echo "s11_hg_50mhz_db = $&s11_50m"
echo "s11_hg_1200mhz_db = $&s11_1g2"

* ----------------------------------------------------------------------------
* Noise at B, HG, 500 MHz
* ----------------------------------------------------------------------------
delete all
noise v(b) vsrc lin 1 500e6 500e6 1
let n_m1  = onoise.m.xdut.xm1.msky130_fd_pr__nfet_01v8*1e9
let n_r1  = sqrt(onoise_r.xdut.xr1.rbody^2 + onoise_r.xdut.xr1.rhead^2)*1e9
let n_ra  = sqrt(onoise_r.xdut.xra.rbody^2 + onoise_r.xdut.xra.rhead^2)*1e9
let n_src = onoise_rsrc*1e9
let n_all = onoise_spectrum*1e9
echo "noise_b_m1_nv = $&n_m1"
echo "noise_b_r1_nv = $&n_r1"
echo "noise_b_ra_nv = $&n_ra"
echo "noise_b_source_nv = $&n_src"
echo "noise_b_total_nv = $&n_all"

* ----------------------------------------------------------------------------
* LG
* ----------------------------------------------------------------------------
alter vmode dc = $vdd_s
delete all
save @m.xdut.xs1.msky130_fd_pr__pfet_01v8[gds] b
op
let s1_ron = 1/@m.xdut.xs1.msky130_fd_pr__pfet_01v8[gds]
let vb_lg = v(b)
echo "s1_ron_ohm = $&s1_ron"
echo "vb_lg_v = $&vb_lg"
save rfin a b
ac lin 1 500meg 500meg
let acg_lg = mag(v(b)/v(a))
set acg_lg_s = "$&acg_lg"
ac dec 50 50meg 1.2g
let s11_lg_db = vecmax(db(2*v(rfin) - 1))
let acg_lg_min = vecmin(mag(v(b)/v(a)))
let acg_lg_max = vecmax(mag(v(b)/v(a)))
echo "s11_lg_db = $&s11_lg_db"
echo "acg_lg = $acg_lg_s"
echo "acg_lg_min = $&acg_lg_min"
echo "acg_lg_max = $&acg_lg_max"
let step = 20*log10($acg_hg_s/$acg_lg_s)
echo "cg_step_db = $&step"

* ----------------------------------------------------------------------------
* Large signal, LG, 500 MHz
* ----------------------------------------------------------------------------
* The source EMF is twice the available voltage, 7.746 mV peak at -40 dBm.
* The tone is read by a sine and cosine fit over ten whole periods.
option noinit
delete all
save b a d1
tran 10p 30n 10n
linearize v(b)
let vsin = mean(v(b)*sin(2*pi*500e6*time))
let vcos = mean(v(b)*cos(2*pi*500e6*time))
let gain_small = 20*log10(2*sqrt(vsin^2 + vcos^2)/7.746e-3)
set gain_small_s = "$&gain_small"
alter @vsrc[sin] = [ 0 77.46m 500meg ]
tran 10p 30n 10n
let vds1_min = vecmin(v(d1) - v(a))
let vb_swing = (vecmax(v(b)) - vecmin(v(b)))/2
set vds1_min_s = "$&vds1_min"
set vb_swing_s = "$&vb_swing"
linearize v(b)
let vsin = mean(v(b)*sin(2*pi*500e6*time))
let vcos = mean(v(b)*cos(2*pi*500e6*time))
let gain_large = 20*log10(2*sqrt(vsin^2 + vcos^2)/77.46e-3)
let compress = $gain_small_s - gain_large
echo "lg_gain_b_m40dbm_db = $gain_small_s"
echo "lg_gain_b_m20dbm_db = $&gain_large"
echo "lg_compression_db = $&compress"
echo "lg_m20dbm_b_peak_v = $vb_swing_s"
echo "lg_m20dbm_m1_vds_min_v = $vds1_min_s"
.endc
.end
