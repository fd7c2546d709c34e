noise bench: average noise figure from 50 MHz to 1.2 GHz, both modes
* ----------------------------------------------------------------------------
* noise.sp    output noise referred to a 290 K source
* ----------------------------------------------------------------------------
* The source and load resistors are noiseless. inoise then holds only the
* noise that the amplifier adds, and the measurement adds the source's own
* 4 k T0 Rs at 290 K, whatever the corner's temperature. The output is read
* across the load, v(rfout) - v(vss_pin), as S21 is.

.include benches/amplifier.spice

vsig   sig    0       dc 0 ac 1
rsrc   sig    rfin    75      noisy=0

.csparam mode_high = {vdd}

.control
set wr_singlescale
set wr_vecnames

* high gain
noise v(rfout,vss_pin) vsig lin 116 50e6 1.2e9
setplot noise1
wrdata noise_hg.dat inoise_spectrum

* high linearity
alter vmode dc = mode_high
noise v(rfout,vss_pin) vsig lin 116 50e6 1.2e9
setplot noise3
wrdata noise_lg.dat inoise_spectrum
.endc
.end
