allband_inv block testbench
* ----------------------------------------------------------------------------
* inv.sp    allband_inv bias, gain, input admittance and noise
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Corner, temperature and supply
* ----------------------------------------------------------------------------
* tools/crossings.py rewrites these three lines to run the bench elsewhere.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vsupply = 1.8

.include circuit/allband_inv.spice
.include circuit/allband_bias.spice
.include circuit/allband_wires.spice
.include circuit/allband.spice
.include circuit/allband_wells.spice
.include /opt/pdk/sky130A/libs.tech/ngspice/sky130_fd_pr__model__inductors.model.spice
.option num_threads=1

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------
vdd    vdd    0      {vsupply}
iref   vdd    iref   100u
* VG1's replica is in allband_cg, so VG1 rises to VDD in this bench, which
* does not read it. Nor does it read VB5, which has no replica here.
xbias  iref   vg1    vcas   vb5    vbn    s1r    d1r    0      vdd    0      allband_bias

* ----------------------------------------------------------------------------
* RF source, C_IN, R_A and R_AU
* ----------------------------------------------------------------------------
* R_A and R_AU are allband_cg's own. M1 is left out, so A sits at the divider's
* 0.11 V rather than 0.33 V, which the coupled gates do not see.
vs     rf     0      dc 0 ac 1
rs     rf     rfin   75
xcin   a      rfin   sky130_fd_pr__cap_mim_m3_1 w=228 l=228
xra    a      0      0      sky130_fd_pr__res_high_po w=5.73 l=6.6
xrau   vdd    a      0      sky130_fd_pr__res_high_po w=0.69 l=14
* probe for the input admittance of the block
vin    a      a_dut  0

* ----------------------------------------------------------------------------
* Device under test, L2 and RD into node C
* ----------------------------------------------------------------------------
vdut   vdd    vddut  0
xdut   a_dut  x      vbn    g3     g4     vddut  0      allband_inv
* L2 comes from the top level's peaking cell, whose L1 idles here with both
* ends on VDD.
xpeak  x      c      vdd    vdd    0      allband_peaking
xrd    x      c      0      sky130_fd_pr__res_high_po w=5.73 l=2
* 221 fF for the combiner's input in high gain, with B in antiphase, and
* M1's gate behind C_G1
xcl    c      0      sky130_fd_pr__cap_mim_m3_1 w=10.36 l=10.36

* ----------------------------------------------------------------------------
* Plates, wells and wiring
* ----------------------------------------------------------------------------
* The amplifier's estimates on the nets of this bench. Nets of other blocks
* are tied to ground.
xwires rfin   a      x      c      0      0      0      vg1    vcas   vb5    vbn    s1r
+      0      g3     g4     0      0      0
+      0      0      d1r    vdd    0      allband_wires
xwells a      0      0      0      0      0      d1r    vdd    allband_wells

* ----------------------------------------------------------------------------
* X hold for the g3 corner
* ----------------------------------------------------------------------------
* About 0.1 fF in normal runs. Widened to 1 nF, it holds X at AC ground so that
* the g3 corner is read without the Cgd3 feedthrough from X.
.param xhold_w = 0.1
xhold  x      0      sky130_fd_pr__cap_mim_m3_1 w={xhold_w} l={xhold_w}

.control
* operating point
save v(a) v(x) v(vbn) v(g3) v(g4) vdut#branch
save @m.xdut.xm3.msky130_fd_pr__nfet_01v8[id] @m.xdut.xm3.msky130_fd_pr__nfet_01v8[gm] @m.xdut.xm3.msky130_fd_pr__nfet_01v8[gds] @m.xdut.xm3.msky130_fd_pr__nfet_01v8[cgg] @m.xdut.xm3.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xm3.msky130_fd_pr__nfet_01v8[vgs] @m.xdut.xm3.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xm3.msky130_fd_pr__nfet_01v8[vth]
save @m.xdut.xm4.msky130_fd_pr__pfet_01v8[id] @m.xdut.xm4.msky130_fd_pr__pfet_01v8[gm] @m.xdut.xm4.msky130_fd_pr__pfet_01v8[gds] @m.xdut.xm4.msky130_fd_pr__pfet_01v8[cgg] @m.xdut.xm4.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xm4.msky130_fd_pr__pfet_01v8[vgs] @m.xdut.xm4.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xm4.msky130_fd_pr__pfet_01v8[vth]
op
let id_inv_ma   = vdut#branch*1e3
let v_x         = v(x)
let v_vbn       = v(vbn)
let v_g3        = v(g3)
let v_g4        = v(g4)
let gm3_ms      = @m.xdut.xm3.msky130_fd_pr__nfet_01v8[gm]*1e3
let gm4_ms      = @m.xdut.xm4.msky130_fd_pr__pfet_01v8[gm]*1e3
let gds3_ms     = @m.xdut.xm3.msky130_fd_pr__nfet_01v8[gds]*1e3
let gds4_ms     = @m.xdut.xm4.msky130_fd_pr__pfet_01v8[gds]*1e3
let cgg3_ff     = @m.xdut.xm3.msky130_fd_pr__nfet_01v8[cgg]*1e15
let cgg4_ff     = @m.xdut.xm4.msky130_fd_pr__pfet_01v8[cgg]*1e15
let vdsat3      = @m.xdut.xm3.msky130_fd_pr__nfet_01v8[vdsat]
let vdsat4      = abs(@m.xdut.xm4.msky130_fd_pr__pfet_01v8[vdsat])
let vov3        = @m.xdut.xm3.msky130_fd_pr__nfet_01v8[vgs] - @m.xdut.xm3.msky130_fd_pr__nfet_01v8[vth]
let vov4        = abs(@m.xdut.xm4.msky130_fd_pr__pfet_01v8[vgs]) - abs(@m.xdut.xm4.msky130_fd_pr__pfet_01v8[vth])
let vds3_margin = @m.xdut.xm3.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xm3.msky130_fd_pr__nfet_01v8[vdsat]
let vds4_margin = abs(@m.xdut.xm4.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xm4.msky130_fd_pr__pfet_01v8[vdsat])
let x_room      = v(x) - @m.xdut.xm3.msky130_fd_pr__nfet_01v8[vdsat]
let gm_sum_ms   = gm3_ms + gm4_ms
let gain_pair   = gm_sum_ms/(gds3_ms + gds4_ms)
print id_inv_ma v_x v_vbn v_g3 v_g4 gm3_ms gm4_ms gds3_ms gds4_ms cgg3_ff cgg4_ff vdsat3 vdsat4 vov3 vov4 vds3_margin vds4_margin x_room gm_sum_ms gain_pair

* gain, input admittance and g4 corner
save v(a) v(x) v(g3) v(g4) vin#branch
ac dec 50 10k 3g
let av  = mag(v(x))/mag(v(a))
let k3  = mag(v(g3))/mag(v(a))
let k4  = mag(v(g4))/mag(v(a))
let yin = vin#branch/v(a)
let cin = imag(yin)/(2*pi*frequency)
let gin = real(yin)
meas ac a_50m    find av  at=50e6
meas ac a_500m   find av  at=500e6
meas ac a_1g2    find av  at=1.2e9
meas ac a_max    max  av  from=50e6 to=1.2e9
meas ac a_min    min  av  from=50e6 to=1.2e9
meas ac k3_500m  find k3  at=500e6
meas ac k4_500m  find k4  at=500e6
meas ac cin_500m find cin at=500e6
meas ac gin_500m find gin at=500e6
let avn = av/a_500m
let k4n = k4/k4_500m
meas ac f_a      when avn=0.7071 rise=1
meas ac f_g4     when k4n=0.7071 rise=1
let a_ripple_db = 20*log10(a_max/a_min)
let cin_pf      = cin_500m*1e12
let gin_ms      = gin_500m*1e3
let f_hp_a_mhz  = f_a/1e6
let f_hp_g4_mhz = f_g4/1e6
print a_ripple_db cin_pf gin_ms f_hp_a_mhz f_hp_g4_mhz

* noise at 500 MHz referred to the source
save all
noise v(x) vs lin 3 499e6 501e6 1
setplot previous
let refer   = inoise_spectrum[1]/onoise_spectrum[1]
let out_m3  = onoise.m.xdut.xm3.msky130_fd_pr__nfet_01v8[1]
let out_m4  = onoise.m.xdut.xm4.msky130_fd_pr__pfet_01v8[1]
let out_rb  = sqrt(onoise_r.xdut.xrb.rbody[1]^2 + onoise_r.xdut.xrb.rhead[1]^2)
let out_rbn = sqrt(onoise_r.xdut.xrbn.rbody[1]^2 + onoise_r.xdut.xrbn.rhead[1]^2)
let vn_total_nv = inoise_spectrum[1]*1e9
let vn_inv_nv   = sqrt(out_m3^2 + out_m4^2 + out_rb^2 + out_rbn^2)*refer*1e9
let vn_m3_nv    = out_m3*refer*1e9
let vn_m4_nv    = out_m4*refer*1e9
let vn_rb_nv    = out_rb*refer*1e9
let vn_rbn_nv   = out_rbn*refer*1e9
let vn_rs_nv    = onoise_rs[1]*refer*1e9
* inverter noise power over that of the 75 ohm source
let f_inv       = (vn_inv_nv/vn_rs_nv)^2
print vn_total_nv vn_rs_nv vn_inv_nv vn_m3_nv vn_m4_nv vn_rb_nv vn_rbn_nv f_inv

* g3 corner with X held
alterparam xhold_w = 707
reset
save v(a) v(g3)
ac dec 50 10k 100meg
let k3h = mag(v(g3))/mag(v(a))
meas ac k3h_50m  find k3h at=50e6
let k3n = k3h/k3h_50m
meas ac f_g3     when k3n=0.7071 rise=1
let f_hp_g3_mhz = f_g3/1e6
print f_hp_g3_mhz
.endc

.end
