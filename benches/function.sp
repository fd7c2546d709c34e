function bench: high-gain transient gain at 500 MHz from a -40 dBm tone
* ----------------------------------------------------------------------------
* function.sp    whole amplifier, -40 dBm tone, high gain
* ----------------------------------------------------------------------------
* -40 dBm available from 75 ohm is 7.746 mV peak of EMF. The gain is
* 2 (v(rfout) - v(vss_pin)) / EMF, the transducer gain into the 75 ohm load,
* which returns to the IP's VSS pin.

.include benches/amplifier.spice

vsig   sig    0       dc 0 sin(0 7.746m 500e6)
rsrc   sig    rfin    75

.control
save v(rfout) v(vss_pin) v(sig)
tran 5p 30n 0 5p
set wr_singlescale
set wr_vecnames
wrdata function.dat v(rfout)-v(vss_pin) v(sig)
.endc
.end
