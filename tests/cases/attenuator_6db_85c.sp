attenuator_6db_85c noise test case
* ----------------------------------------------------------------------------
* attenuator_6db_85c.sp    matched 6 dB 75 ohm T pad at 85 C
* ----------------------------------------------------------------------------
* The pad's resistors are at 358.15 K and the source and load are noiseless,
* as in the amplifier benches at the hot corners. Referred to a 290 K source,
* F = 1 + (L - 1) 358.15 / 290, 6.70 dB for L = 3.981.

.temp 85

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
wrdata attenuator_6db_85c.dat inoise_spectrum
.endc
.end
