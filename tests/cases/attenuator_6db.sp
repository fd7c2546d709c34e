attenuator_6db noise test case
* ----------------------------------------------------------------------------
* attenuator_6db.sp    matched 6 dB 75 ohm T pad at 290 K
* ----------------------------------------------------------------------------
* The source resistor is noiseless, so inoise holds only the pad's own noise,
* and the load is noiseless as in the amplifier benches.

.temp 16.85

vsrc   sig    0      dc 0 ac 1
rsrc   sig    in     75     noisy=0
rser1  in     mid    24.9209
rshunt mid    0      100.3966
rser2  mid    out    24.9209
rload  out    0      75     noisy=0

.control
noise v(out) vsrc lin 24 50e6 1.2e9
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata attenuator_6db.dat inoise_spectrum
.endc
.end
