* ----------------------------------------------------------------------------
* amplifier.spice    IP on its board with the splitter load
* ----------------------------------------------------------------------------
* Shared by the benches that drive RFIN from their own 75 ohm source. The load
* resistor is noiseless, as the next stage of a noise-figure meter is
* de-embedded; tone benches do not see the difference.

.include benches/core.spice
.include benches/board.spice

rload  rfout  vss_pin 75      noisy=0
cload  rfout  vss_pin 0.3p
