cancel bench: noise figure with and without the cancellation path
* ----------------------------------------------------------------------------
* cancel.sp    high-gain noise, CS gate free and held
* ----------------------------------------------------------------------------
* The held case puts 1 uF from each CS gate (G5, G5B) to VSS, so the gates stay
* at their DC level (VB5) and the inverter's output no longer reaches M5a or M5b.

.include benches/amplifier.spice

vsig   sig    0       dc 0 ac 1
rsrc   sig    rfin    75      noisy=0
chold  xcore.g5     vss_pin 1e-18
cholb  xcore.g5b    vss_pin 1e-18

.control
set wr_singlescale
set wr_vecnames

* amplifier as built
noise v(rfout,vss_pin) vsig lin 116 50e6 1.2e9
setplot noise1
wrdata noise_cancel.dat inoise_spectrum

* CS gate held
alter chold = 1e-6
alter cholb = 1e-6
noise v(rfout,vss_pin) vsig lin 116 50e6 1.2e9
setplot noise3
wrdata noise_held.dat inoise_spectrum
.endc
.end
