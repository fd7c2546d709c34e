compression bench: high-linearity gain change from -40 to -20 dBm at 500 MHz
* ----------------------------------------------------------------------------
* compression.sp    one transient, tone stepped from -40 to -20 dBm
* ----------------------------------------------------------------------------
* The second source starts at 30 ns, a whole number of cycles, so the two
* add in phase to 77.46 mV peak (-20 dBm available from 75 ohm).

.include circuit/allband.spice
.include circuit/allband_core.spice
.include circuit/allband_decap.spice
.include circuit/allband_wires.spice
.include benches/board.spice

vsmall sig    step    dc 0 sin(0 7.746m 500e6)
vlarge step   0       dc 0 sin(0 69.714m 500e6 30n)
rsrc   sig    rfin    75
xdut   rfin   rfout   mode    iref_pin vdd_pin vss_pin allband
rload  rfout  vss_pin 75
cload  rfout  vss_pin 0.3p

.csparam mode_high = {vdd}

.control
save v(rfout) v(sig)
alter vmode dc = mode_high
tran 5p 60n 0 5p
set wr_singlescale
set wr_vecnames
wrdata compression.dat v(rfout) v(sig)
.endc
.end
