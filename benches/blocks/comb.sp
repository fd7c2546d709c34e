allband_comb block testbench
* ----------------------------------------------------------------------------
* comb.sp    combiner bench, both gain modes and an open pin
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Corner, temperature and supply
* ----------------------------------------------------------------------------
* tools/crossings.py rewrites these three lines to run the bench elsewhere.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vsupply = 1.8

.include /opt/pdk/sky130A/libs.tech/ngspice/sky130_fd_pr__model__inductors.model.spice
.option num_threads=1

.include circuit/allband_comb.spice
.include circuit/allband_bias.spice
.include circuit/allband_wires.spice
.include circuit/allband.spice
.include circuit/allband_wells.spice

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------
vdd    vdd    0      {vsupply}
iref   vdd    iref   100u
* VG1's replica is in allband_cg, so VG1 rises to VDD in this bench, which
* does not read it.
xbias  iref   vg1    vcas   vb5    vbn    s1r    d1r    mode   vdd    0      allband_bias
* VB5's replica and its cascode, as in allband_core
xmc5   vb5    b      d5r    0      sky130_fd_pr__nfet_01v8 w=5   l=0.15 nf=1 ad=1.425 as=1.425 pd=10.57 ps=10.57
xm5r   d5r    vb5    0      0      sky130_fd_pr__nfet_01v8 w=5.5 l=0.15 nf=1 ad=1.5675 as=1.5675 pd=11.57 ps=11.57

* ----------------------------------------------------------------------------
* Sources on B and C
* ----------------------------------------------------------------------------
* DC levels are the amplifier's at tt. The zero-volt sources measure the
* current into each pin.
vsb    sb     0      dc 1.45 ac 0
xrsb   sb     pb     0      sky130_fd_pr__res_high_po w=5.73 l=8.43
vib    pb     b      0
vsc    sc     0      dc 0.77 ac 0
xrsc   sc     pc     0      sky130_fd_pr__res_high_po w=5.73 l=2.25
vic    pc     c      0

* ----------------------------------------------------------------------------
* MODE drive
* ----------------------------------------------------------------------------
* The open case raises rmode to 1 Tohm with the source at VDD, so the
* pull-down has to win against a small upward current.
vmode  md     0      0
rmode  md     mode   1

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
vdut   vdd    vddut  0
xdut   b      c      vb5    out    mode   g5     g5b    n      vddut  0      allband_comb

* ----------------------------------------------------------------------------
* Output coupling and load
* ----------------------------------------------------------------------------
iout   0      out    dc 0 ac 0
viout  out    oc     0
xcout  load   oc     sky130_fd_pr__cap_mim_m3_1 w=212 l=212
* 75 ohm as four 300 ohm strips
xrl1   load   0      0      sky130_fd_pr__res_high_po w=5.73 l=4.01
xrl2   load   0      0      sky130_fd_pr__res_high_po w=5.73 l=4.01
xrl3   load   0      0      sky130_fd_pr__res_high_po w=5.73 l=4.01
xrl4   load   0      0      sky130_fd_pr__res_high_po w=5.73 l=4.01
xcl    load   0      sky130_fd_pr__cap_mim_m3_1 w=10 l=14.6

* ----------------------------------------------------------------------------
* Plates, wells and wiring
* ----------------------------------------------------------------------------
* The amplifier's estimates on the nets of this bench, with those of B and C
* on the source side of the probes. Nets of other blocks are tied to ground.
xwires 0      0      0      pc     pb     0      out    vg1    vcas   vb5    vbn    s1r
+      0      0      0      g5     g5b    n
+      0      0      d1r    vdd    0      allband_wires
xwells 0      0      out    n      0      0      d1r    vdd    allband_wells

.control

* ----------------------------------------------------------------------------
* Operating point, HG
* ----------------------------------------------------------------------------
save v(b) v(c) v(vb5) v(out) v(vdd) v(mode) v(g5) v(g5b) v(xdut.mode_b)
save @m.xdut.xm5a.msky130_fd_pr__nfet_01v8[id] @m.xdut.xm5a.msky130_fd_pr__nfet_01v8[gm] @m.xdut.xm5a.msky130_fd_pr__nfet_01v8[gds] @m.xdut.xm5a.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xm5a.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xm5b.msky130_fd_pr__nfet_01v8[id] @m.xdut.xm5b.msky130_fd_pr__nfet_01v8[gm] @m.xdut.xm5b.msky130_fd_pr__nfet_01v8[gds] @m.xdut.xm5b.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xm5b.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xm6.msky130_fd_pr__nfet_01v8[id] @m.xdut.xm6.msky130_fd_pr__nfet_01v8[gm] @m.xdut.xm6.msky130_fd_pr__nfet_01v8[gmbs] @m.xdut.xm6.msky130_fd_pr__nfet_01v8[gds] @m.xdut.xm6.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xm6.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xs2.msky130_fd_pr__nfet_01v8[gds] vdut#branch
op
set vs = "$&v(vdd)"
let id5_ma  = (@m.xdut.xm5a.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xm5b.msky130_fd_pr__nfet_01v8[id])*1e3
let id6_ma  = @m.xdut.xm6.msky130_fd_pr__nfet_01v8[id]*1e3
let idd_ma  = vdut#branch*1e3
let vgs6    = v(b) - v(out)
let gm5a_ms = @m.xdut.xm5a.msky130_fd_pr__nfet_01v8[gm]*1e3
let gm5b_ms = @m.xdut.xm5b.msky130_fd_pr__nfet_01v8[gm]*1e3
let gm6_ms  = @m.xdut.xm6.msky130_fd_pr__nfet_01v8[gm]*1e3
let gmb6_ms = @m.xdut.xm6.msky130_fd_pr__nfet_01v8[gmbs]*1e3
let gds_ms  = (@m.xdut.xm5a.msky130_fd_pr__nfet_01v8[gds] + @m.xdut.xm5b.msky130_fd_pr__nfet_01v8[gds] + @m.xdut.xm6.msky130_fd_pr__nfet_01v8[gds])*1e3
let rout    = 1/(@m.xdut.xm6.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xm5a.msky130_fd_pr__nfet_01v8[gds] + @m.xdut.xm5b.msky130_fd_pr__nfet_01v8[gds] + @m.xdut.xm6.msky130_fd_pr__nfet_01v8[gds])
let ov5a    = @m.xdut.xm5a.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xm5a.msky130_fd_pr__nfet_01v8[vdsat]
let ov5b    = @m.xdut.xm5b.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xm5b.msky130_fd_pr__nfet_01v8[vdsat]
let ov6     = @m.xdut.xm6.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xm6.msky130_fd_pr__nfet_01v8[vdsat]
let vdsat5  = @m.xdut.xm5a.msky130_fd_pr__nfet_01v8[vdsat]
let out_room = v(out) - @m.xdut.xm5a.msky130_fd_pr__nfet_01v8[vdsat] - 0.15
let ron_s2  = 1/@m.xdut.xs2.msky130_fd_pr__nfet_01v8[gds]
echo "vb5 = $&v(vb5)"
echo "v_b = $&v(b)"
echo "v_c = $&v(c)"
echo "v_out = $&v(out)"
echo "v_g5 = $&v(g5)"
echo "v_g5b = $&v(g5b)"
echo "v_mode_hg = $&v(mode)"
echo "v_mode_b_hg = $&v(xdut.mode_b)"
echo "id5_ma = $&id5_ma"
echo "id6_ma = $&id6_ma"
echo "idd_ma = $&idd_ma"
echo "vgs6 = $&vgs6"
echo "gm5a_ms = $&gm5a_ms"
echo "gm5b_ms = $&gm5b_ms"
echo "gm6_ms = $&gm6_ms"
echo "gmb6_ms = $&gmb6_ms"
echo "gds_out_ms = $&gds_ms"
echo "rout_ohm = $&rout"
echo "vdsat5 = $&vdsat5"
echo "vds_less_vdsat_m5a = $&ov5a"
echo "vds_less_vdsat_m5b = $&ov5b"
echo "vds_less_vdsat_m6 = $&ov6"
echo "out_headroom = $&out_room"
echo "ron_s2_ohm = $&ron_s2"

* ----------------------------------------------------------------------------
* Small signal, HG
* ----------------------------------------------------------------------------
save v(b) v(c) v(out) v(load) v(g5) v(g5b) i(vib) i(vic) i(viout)
alter vsb ac = 1
ac dec 40 10e6 4e9
let k6l   = mag(v(load)/v(b))
let k6o   = mag(v(out)/v(b))
let cb_ff = imag(i(vib)/v(b))/(2*pi*frequency)*1e15
meas ac k6_050m find k6l at=50e6
meas ac k6_500m find k6l at=500e6
meas ac k6_1g2  find k6l at=1.2e9
meas ac k6_out_050m find k6o at=50e6
meas ac k6_out_500m find k6o at=500e6
meas ac k6_out_1g2  find k6o at=1.2e9
meas ac cb_ff_500m find cb_ff at=500e6
alter vsb ac = 0
alter vsc ac = 1
ac dec 40 10e6 4e9
let k5l   = mag(v(load)/v(c))
let k5o   = mag(v(out)/v(c))
let cc_ff = imag(i(vic)/v(c))/(2*pi*frequency)*1e15
meas ac k5_050m find k5l at=50e6
meas ac k5_500m find k5l at=500e6
meas ac k5_1g2  find k5l at=1.2e9
meas ac k5_out_050m find k5o at=50e6
meas ac k5_out_500m find k5o at=500e6
meas ac k5_out_1g2  find k5o at=1.2e9
meas ac cc_hg_ff_500m find cc_ff at=500e6
meas ac cc_hg_ff_1g2  find cc_ff at=1.2e9
set k5_hg = "$&k5_500m"
set k5_hg_hf = "$&k5_1g2"
set cc_hg = "$&cc_hg_ff_500m"

* C and B driven together as in the amplifier (vB = -7/3 vC)
alter vsb ac = 2.3333
alter vsb acphase = 180
ac dec 40 10e6 4e9
let cc_ff = imag(i(vic)/v(c))/(2*pi*frequency)*1e15
let cb_ff = imag(i(vib)/v(b))/(2*pi*frequency)*1e15
let gout  = mag(v(load)/v(c))
meas ac cc_both_ff_500m find cc_ff at=500e6
meas ac cb_both_ff_500m find cb_ff at=500e6
meas ac gain_c_to_load_500m find gout at=500e6
alter vsb ac = 0
alter vsb acphase = 0

* Output impedance with the load branch current taken out
alter vsc ac = 0
alter iout ac = 1
ac dec 40 10e6 4e9
let zout = mag(v(out)/(1 - i(viout)))
meas ac zout_ohm_050m find zout at=50e6
meas ac zout_ohm_500m find zout at=500e6
meas ac zout_ohm_1g2  find zout at=1.2e9
alter iout ac = 0

* ----------------------------------------------------------------------------
* LG
* ----------------------------------------------------------------------------
alter vmode dc = $vs
save v(xdut.mode_b) v(out) v(g5b) @m.xdut.xm5a.msky130_fd_pr__nfet_01v8[id] @m.xdut.xm5b.msky130_fd_pr__nfet_01v8[id] @m.xdut.xpd.msky130_fd_pr__nfet_01v8[id]
op
let id5_lg_ma = (@m.xdut.xm5a.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xm5b.msky130_fd_pr__nfet_01v8[id])*1e3
let id5b_lg_ma = @m.xdut.xm5b.msky130_fd_pr__nfet_01v8[id]*1e3
let ipd_ua = @m.xdut.xpd.msky130_fd_pr__nfet_01v8[id]*1e6
echo "v_mode_b_lg = $&v(xdut.mode_b)"
echo "v_out_lg = $&v(out)"
echo "v_g5b_lg = $&v(g5b)"
echo "id5_lg_ma = $&id5_lg_ma"
echo "id5b_lg_ma = $&id5b_lg_ma"
echo "pulldown_ua = $&ipd_ua"

save v(c) v(out) v(load) v(g5b) i(vic)
alter vsc ac = 1
ac dec 40 10e6 4e9
let k5l   = mag(v(load)/v(c))
let feed  = mag(v(g5b)/v(c))
let cc_ff = imag(i(vic)/v(c))/(2*pi*frequency)*1e15
meas ac k5_lg_050m find k5l at=50e6
meas ac k5_lg_500m find k5l at=500e6
meas ac k5_lg_1g2  find k5l at=1.2e9
meas ac feed_g5b_500m find feed at=500e6
meas ac cc_lg_ff_500m find cc_ff at=500e6
meas ac cc_lg_ff_1g2  find cc_ff at=1.2e9
let step_db   = 20*log10($k5_hg/k5_lg_500m)
let step_hf   = 20*log10($k5_hg_hf/k5_lg_1g2)
let feed_db   = 20*log10(feed_g5b_500m)
let cc_diff   = $cc_hg - cc_lg_ff_500m
echo "step_db_500m = $&step_db"
echo "step_db_1g2 = $&step_hf"
echo "feed_g5b_db_500m = $&feed_db"
echo "cc_hg_less_lg_ff = $&cc_diff"

* ----------------------------------------------------------------------------
* MODE open
* ----------------------------------------------------------------------------
alter rmode r = 1e12
save v(mode) v(xdut.mode_b) v(c) v(load)
op
echo "v_mode_open = $&v(mode)"
echo "v_mode_b_open = $&v(xdut.mode_b)"
ac dec 40 10e6 4e9
let k5l = mag(v(load)/v(c))
meas ac k5_open_500m find k5l at=500e6
.endc

.end
