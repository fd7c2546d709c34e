op bench: operating point of the whole amplifier, high gain
* ----------------------------------------------------------------------------
* op.sp    node voltages, branch currents and saturation margins
* ----------------------------------------------------------------------------
* A plain .op, for the design table only. The supply power row is taken from
* the start-up transient, because a failed .op silently becomes a transient one.

.include benches/amplifier.spice

rsrc   rfin   0       75

.control
op

* node voltages
let v_vdd = v(supply)
echo "v_vdd_v = $&v_vdd"
let v_a = v(xcore.a) - v(vss_pin)
echo "v_a_v = $&v_a"
let v_d1 = v(xcore.d1) - v(vss_pin)
echo "v_d1_v = $&v_d1"
let v_b = v(b) - v(vss_pin)
echo "v_b_v = $&v_b"
let v_p = v(p) - v(vss_pin)
echo "v_p_v = $&v_p"
let v_out = v(xcore.out) - v(vss_pin)
echo "v_out_v = $&v_out"
let v_x = v(x) - v(vss_pin)
echo "v_x_v = $&v_x"
let v_c = v(c) - v(vss_pin)
echo "v_c_v = $&v_c"
let v_g1 = v(xcore.g1) - v(vss_pin)
echo "v_g1_v = $&v_g1"
let v_vg1 = v(xcore.vg1) - v(vss_pin)
echo "v_vg1_v = $&v_vg1"
let v_vcas = v(xcore.vcas) - v(vss_pin)
echo "v_vcas_v = $&v_vcas"
let v_vb5 = v(xcore.vb5) - v(vss_pin)
echo "v_vb5_v = $&v_vb5"
let v_vbn = v(xcore.vbn) - v(vss_pin)
echo "v_vbn_v = $&v_vbn"

* branch currents
let i_m1 = abs(@m.xcore.xcg.xm1.msky130_fd_pr__nfet_01v8[id]) * 1000
echo "i_m1_ma = $&i_m1"
let i_m2 = abs(@m.xcore.xcg.xm2.msky130_fd_pr__nfet_01v8[id]) * 1000
echo "i_m2_ma = $&i_m2"
let i_m3 = abs(@m.xcore.xinv.xm3.msky130_fd_pr__nfet_01v8[id]) * 1000
echo "i_m3_ma = $&i_m3"
let i_m4 = abs(@m.xcore.xinv.xm4.msky130_fd_pr__pfet_01v8[id]) * 1000
echo "i_m4_ma = $&i_m4"
let i_m5a = abs(@m.xcore.xcomb.xm5a.msky130_fd_pr__nfet_01v8[id]) * 1000
echo "i_m5a_ma = $&i_m5a"
let i_m5b = abs(@m.xcore.xcomb.xm5b.msky130_fd_pr__nfet_01v8[id]) * 1000
echo "i_m5b_ma = $&i_m5b"
let i_m6 = abs(@m.xcore.xcomb.xm6.msky130_fd_pr__nfet_01v8[id]) * 1000
echo "i_m6_ma = $&i_m6"
let i_supply = -i(vsupply) * 1000
echo "i_supply_ma = $&i_supply"

* Vdsat of the stack rules
let vdsat_m1 = abs(@m.xcore.xcg.xm1.msky130_fd_pr__nfet_01v8[vdsat])
echo "vdsat_m1_v = $&vdsat_m1"
let vdsat_m2 = abs(@m.xcore.xcg.xm2.msky130_fd_pr__nfet_01v8[vdsat])
echo "vdsat_m2_v = $&vdsat_m2"
let vdsat_m5a = abs(@m.xcore.xcomb.xm5a.msky130_fd_pr__nfet_01v8[vdsat])
echo "vdsat_m5a_v = $&vdsat_m5a"

* drain current, gm, gds, cgg, width and length of the main devices, for the sizing chart
let id_m1 = abs(@m.xcore.xcg.xm1.msky130_fd_pr__nfet_01v8[id])
echo "id_m1_a = $&id_m1"
let gm_m1 = abs(@m.xcore.xcg.xm1.msky130_fd_pr__nfet_01v8[gm])
echo "gm_m1_s = $&gm_m1"
let gds_m1 = abs(@m.xcore.xcg.xm1.msky130_fd_pr__nfet_01v8[gds])
echo "gds_m1_s = $&gds_m1"
let cgg_m1 = abs(@m.xcore.xcg.xm1.msky130_fd_pr__nfet_01v8[cgg])
echo "cgg_m1_f = $&cgg_m1"
let w_m1 = abs(@m.xcore.xcg.xm1.msky130_fd_pr__nfet_01v8[w])
echo "w_m1_m = $&w_m1"
let l_m1 = abs(@m.xcore.xcg.xm1.msky130_fd_pr__nfet_01v8[l])
echo "l_m1_m = $&l_m1"
let id_m2 = abs(@m.xcore.xcg.xm2.msky130_fd_pr__nfet_01v8[id])
echo "id_m2_a = $&id_m2"
let gm_m2 = abs(@m.xcore.xcg.xm2.msky130_fd_pr__nfet_01v8[gm])
echo "gm_m2_s = $&gm_m2"
let gds_m2 = abs(@m.xcore.xcg.xm2.msky130_fd_pr__nfet_01v8[gds])
echo "gds_m2_s = $&gds_m2"
let cgg_m2 = abs(@m.xcore.xcg.xm2.msky130_fd_pr__nfet_01v8[cgg])
echo "cgg_m2_f = $&cgg_m2"
let w_m2 = abs(@m.xcore.xcg.xm2.msky130_fd_pr__nfet_01v8[w])
echo "w_m2_m = $&w_m2"
let l_m2 = abs(@m.xcore.xcg.xm2.msky130_fd_pr__nfet_01v8[l])
echo "l_m2_m = $&l_m2"
let id_m3 = abs(@m.xcore.xinv.xm3.msky130_fd_pr__nfet_01v8[id])
echo "id_m3_a = $&id_m3"
let gm_m3 = abs(@m.xcore.xinv.xm3.msky130_fd_pr__nfet_01v8[gm])
echo "gm_m3_s = $&gm_m3"
let gds_m3 = abs(@m.xcore.xinv.xm3.msky130_fd_pr__nfet_01v8[gds])
echo "gds_m3_s = $&gds_m3"
let cgg_m3 = abs(@m.xcore.xinv.xm3.msky130_fd_pr__nfet_01v8[cgg])
echo "cgg_m3_f = $&cgg_m3"
let w_m3 = abs(@m.xcore.xinv.xm3.msky130_fd_pr__nfet_01v8[w])
echo "w_m3_m = $&w_m3"
let l_m3 = abs(@m.xcore.xinv.xm3.msky130_fd_pr__nfet_01v8[l])
echo "l_m3_m = $&l_m3"
let id_m4 = abs(@m.xcore.xinv.xm4.msky130_fd_pr__pfet_01v8[id])
echo "id_m4_a = $&id_m4"
let gm_m4 = abs(@m.xcore.xinv.xm4.msky130_fd_pr__pfet_01v8[gm])
echo "gm_m4_s = $&gm_m4"
let gds_m4 = abs(@m.xcore.xinv.xm4.msky130_fd_pr__pfet_01v8[gds])
echo "gds_m4_s = $&gds_m4"
let cgg_m4 = abs(@m.xcore.xinv.xm4.msky130_fd_pr__pfet_01v8[cgg])
echo "cgg_m4_f = $&cgg_m4"
let w_m4 = abs(@m.xcore.xinv.xm4.msky130_fd_pr__pfet_01v8[w])
echo "w_m4_m = $&w_m4"
let l_m4 = abs(@m.xcore.xinv.xm4.msky130_fd_pr__pfet_01v8[l])
echo "l_m4_m = $&l_m4"
let id_m5a = abs(@m.xcore.xcomb.xm5a.msky130_fd_pr__nfet_01v8[id])
echo "id_m5a_a = $&id_m5a"
let gm_m5a = abs(@m.xcore.xcomb.xm5a.msky130_fd_pr__nfet_01v8[gm])
echo "gm_m5a_s = $&gm_m5a"
let gds_m5a = abs(@m.xcore.xcomb.xm5a.msky130_fd_pr__nfet_01v8[gds])
echo "gds_m5a_s = $&gds_m5a"
let cgg_m5a = abs(@m.xcore.xcomb.xm5a.msky130_fd_pr__nfet_01v8[cgg])
echo "cgg_m5a_f = $&cgg_m5a"
let w_m5a = abs(@m.xcore.xcomb.xm5a.msky130_fd_pr__nfet_01v8[w])
echo "w_m5a_m = $&w_m5a"
let l_m5a = abs(@m.xcore.xcomb.xm5a.msky130_fd_pr__nfet_01v8[l])
echo "l_m5a_m = $&l_m5a"
let id_m6 = abs(@m.xcore.xcomb.xm6.msky130_fd_pr__nfet_01v8[id])
echo "id_m6_a = $&id_m6"
let gm_m6 = abs(@m.xcore.xcomb.xm6.msky130_fd_pr__nfet_01v8[gm])
echo "gm_m6_s = $&gm_m6"
let gds_m6 = abs(@m.xcore.xcomb.xm6.msky130_fd_pr__nfet_01v8[gds])
echo "gds_m6_s = $&gds_m6"
let cgg_m6 = abs(@m.xcore.xcomb.xm6.msky130_fd_pr__nfet_01v8[cgg])
echo "cgg_m6_f = $&cgg_m6"
let w_m6 = abs(@m.xcore.xcomb.xm6.msky130_fd_pr__nfet_01v8[w])
echo "w_m6_m = $&w_m6"
let l_m6 = abs(@m.xcore.xcomb.xm6.msky130_fd_pr__nfet_01v8[l])
echo "l_m6_m = $&l_m6"

* saturation margins, |VDS| less |Vdsat|
let margin_m1 = abs(@m.xcore.xcg.xm1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xcg.xm1.msky130_fd_pr__nfet_01v8[vdsat])
echo "margin_m1_v = $&margin_m1"
let margin_m2 = abs(@m.xcore.xcg.xm2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xcg.xm2.msky130_fd_pr__nfet_01v8[vdsat])
echo "margin_m2_v = $&margin_m2"
let margin_m3 = abs(@m.xcore.xinv.xm3.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xinv.xm3.msky130_fd_pr__nfet_01v8[vdsat])
echo "margin_m3_v = $&margin_m3"
let margin_m4 = abs(@m.xcore.xinv.xm4.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcore.xinv.xm4.msky130_fd_pr__pfet_01v8[vdsat])
echo "margin_m4_v = $&margin_m4"
let margin_m5a = abs(@m.xcore.xcomb.xm5a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xcomb.xm5a.msky130_fd_pr__nfet_01v8[vdsat])
echo "margin_m5a_v = $&margin_m5a"
let margin_m5b = abs(@m.xcore.xcomb.xm5b.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xcomb.xm5b.msky130_fd_pr__nfet_01v8[vdsat])
echo "margin_m5b_v = $&margin_m5b"
let margin_m6 = abs(@m.xcore.xcomb.xm6.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xcomb.xm6.msky130_fd_pr__nfet_01v8[vdsat])
echo "margin_m6_v = $&margin_m6"
let margin_s2 = abs(@m.xcore.xcomb.xs2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xcomb.xs2.msky130_fd_pr__nfet_01v8[vdsat])
echo "margin_s2_v = $&margin_s2"
let margin_mp1 = abs(@m.xcore.xbias.xmp1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcore.xbias.xmp1.msky130_fd_pr__pfet_01v8[vdsat])
echo "margin_mp1_v = $&margin_mp1"
let margin_mp2 = abs(@m.xcore.xbias.xmp2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcore.xbias.xmp2.msky130_fd_pr__pfet_01v8[vdsat])
echo "margin_mp2_v = $&margin_mp2"
let margin_mp3 = abs(@m.xcore.xbias.xmp3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcore.xbias.xmp3.msky130_fd_pr__pfet_01v8[vdsat])
echo "margin_mp3_v = $&margin_mp3"
let margin_mp4 = abs(@m.xcore.xbias.xmp4.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcore.xbias.xmp4.msky130_fd_pr__pfet_01v8[vdsat])
echo "margin_mp4_v = $&margin_mp4"
.endc
.end
