compression_swing bench: M1's current and saturation margin at the LG compression peak
* ----------------------------------------------------------------------------
* compression_swing.sp    M1 under the -20 dBm tone, high linearity
* ----------------------------------------------------------------------------
* The compression bench's transient, with M1's drain current and Vds - Vdsat
* read over the last 20 ns of the -20 dBm tone. M1 is probed by name, so the
* bench runs on the schematic.

.include benches/amplifier.spice

vsmall sig    step    dc 0 sin(0 7.746m 500e6)
vlarge step   0       dc 0 sin(0 69.714m 500e6 30n)
rsrc   sig    rfin    75

.csparam mode_high = {vdd}

.control
save @m.xcore.xcg.xm1.msky130_fd_pr__nfet_01v8[id] @m.xcore.xcg.xm1.msky130_fd_pr__nfet_01v8[vds]
save @m.xcore.xcg.xm1.msky130_fd_pr__nfet_01v8[vdsat]
alter vmode dc = mode_high
tran 5p 60n 0 5p
let id1 = @m.xcore.xcg.xm1.msky130_fd_pr__nfet_01v8[id]
let room1 = @m.xcore.xcg.xm1.msky130_fd_pr__nfet_01v8[vds] - @m.xcore.xcg.xm1.msky130_fd_pr__nfet_01v8[vdsat]
meas tran id1_bias avg id1 from=20n to=30n
meas tran id1_max max id1 from=40n to=60n
meas tran id1_min min id1 from=40n to=60n
meas tran room1_min min room1 from=40n to=60n
meas tran room1_bias avg room1 from=20n to=30n
let id1_bias_ma = id1_bias*1e3
let id1_max_ma = id1_max*1e3
let id1_min_ma = id1_min*1e3
let swing = (id1_max - id1_min)/(2*id1_bias)
echo "m1_id_bias_ma = $&id1_bias_ma"
echo "m1_id_max_ma = $&id1_max_ma"
echo "m1_id_min_ma = $&id1_min_ma"
echo "m1_swing_ratio = $&swing"
echo "m1_room_bias_v = $&room1_bias"
echo "m1_room_min_v = $&room1_min"
.endc
.end
