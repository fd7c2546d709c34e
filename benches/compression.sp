compression bench: high-linearity gain change from -40 to -20 dBm at 500 MHz
* ----------------------------------------------------------------------------
* compression.sp    one transient, tone stepped from -40 to -20 dBm
* ----------------------------------------------------------------------------
* The second source starts at 30 ns, a whole number of cycles, so the two
* add in phase to 77.46 mV peak (-20 dBm available from 75 ohm).

.include benches/amplifier.spice

vsmall sig    step    dc 0 sin(0 7.746m 500e6)
vlarge step   0       dc 0 sin(0 69.714m 500e6 30n)
rsrc   sig    rfin    75

.csparam mode_high = {vdd}

.control
save v(rfout) v(vss_pin) v(sig)
alter vmode dc = mode_high
tran 5p 60n 0 5p
set wr_singlescale
set wr_vecnames
wrdata compression.dat v(rfout)-v(vss_pin) v(sig)
.endc
.end
