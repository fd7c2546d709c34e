* ----------------------------------------------------------------------------
* amplifier.spice    IP on its board with the splitter load
* ----------------------------------------------------------------------------
* Shared by the benches that drive RFIN from their own 75 ohm source. The load
* resistor is noiseless, as the next stage of a noise-figure meter is
* de-embedded; tone benches do not see the difference.

.include circuit/allband.spice
.include circuit/allband_core.spice
.include circuit/allband_decap.spice
.include circuit/allband_wires.spice
.include benches/board.spice

xdut   rfin   rfout   mode    iref_pin vdd_pin vss_pin allband
rload  rfout  vss_pin 75      noisy=0
cload  rfout  vss_pin 0.3p
