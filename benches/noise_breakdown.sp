noise_breakdown bench: each device's share of F - 1 at 500 MHz, high gain
* ----------------------------------------------------------------------------
* noise_breakdown.sp    per-device output noise at 500 MHz
* ----------------------------------------------------------------------------

.include benches/amplifier.spice

vsig   sig    0       dc 0 ac 1
rsrc   sig    rfin    75      noisy=0

.control
save all
noise v(rfout) vsig lin 1 500e6 500e6 1
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata breakdown.dat all
.endc
.end
