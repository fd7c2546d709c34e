two_tone bench: third-order intermodulation at 500 and 501 MHz, both modes
* ----------------------------------------------------------------------------
* two_tone.sp    two tones of tone_dbm each, 1 MHz apart, both modes
* ----------------------------------------------------------------------------
* Two series sources of equal EMF drive RFIN from one 75 ohm source, each at
* tone_dbm available (-35 dBm unless --at sets it). The EMF of P available
* from 75 ohm is sqrt(8 * 75 ohm * P) peak, 13.77 mV at -35 dBm.
*
* One microsecond is the common period of the tones and of the products at 499
* and 502 MHz. The tones start at zero phase from the operating point, so the
* RF coupling (C_IN and C_OUT with their 75 ohm, about 15 ns) has settled by
* 100 ns, where the first window opens. The bias RC corners near 0.5 MHz see
* only the tones' rectified part, a second-order term, so each run lasts
* 1.5 us and a second window 400 ns later shows that the figures have settled.
*
* Steps are held at 20 ps, 99 points a cycle of 502 MHz. In HG at -35 dBm with
* the tones 50 MHz apart, steps of 5 to 40 ps gave IM3 within 0.11 dB and IIP3
* within 0.03 dB of each other.

.include benches/amplifier.spice

.param tone_dbm = -35
vtone1 sig    mid     dc 0 sin(0 {sqrt(0.6 * pow(10, tone_dbm / 10))} 500e6)
vtone2 mid    0       dc 0 sin(0 {sqrt(0.6 * pow(10, tone_dbm / 10))} 501e6)
rsrc   sig    rfin    75

.csparam mode_high = {vdd}

.control
save v(rfout) v(vss_pin) v(sig)
set wr_singlescale
set wr_vecnames

* high gain
tran 20p 1.5u 0 20p
echo "analysis two_tone_hg"
rusage time
wrdata two_tone_hg.dat v(rfout) v(vss_pin) v(sig)

* high linearity
alter vmode dc = mode_high
tran 20p 1.5u 0 20p
echo "analysis two_tone_lg"
rusage time
wrdata two_tone_lg.dat v(rfout) v(vss_pin) v(sig)
.endc
.end
