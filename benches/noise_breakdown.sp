noise_breakdown bench: each device's share of F - 1 over the band, high gain
* ----------------------------------------------------------------------------
* noise_breakdown.sp    per-device output noise, 50 MHz to 1.2 GHz
* ----------------------------------------------------------------------------
* One summary point a frequency (the last argument of noise) keeps every
* device's contribution, with its 1/f part, at each point of the noise grid.

.include benches/amplifier.spice

vsig   sig    0       dc 0 ac 1
rsrc   sig    rfin    75      noisy=0

.control
save all
noise v(rfout,vss_pin) vsig lin 116 50e6 1.2e9 1
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata breakdown.dat all
.endc
.end
