noise_breakdown bench: each device's share of F - 1 at 500 MHz, high gain
* ----------------------------------------------------------------------------
* noise_breakdown.sp    per-device output noise at 500 MHz
* ----------------------------------------------------------------------------

.include circuit/allband.spice
.include circuit/allband_core.spice
.include circuit/allband_decap.spice
.include circuit/allband_wires.spice
.include benches/board.spice

vsig   sig    0       dc 0 ac 1
rsrc   sig    rfin    75      noisy=0
xdut   rfin   rfout   mode    iref_pin vdd_pin vss_pin allband
rload  rfout  vss_pin 75      noisy=0
cload  rfout  vss_pin 0.3p

.control
save all
noise v(rfout) vsig lin 1 500e6 500e6 1
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata breakdown.dat all
.endc
.end
