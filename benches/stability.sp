stability bench: two-port S-parameters for Edwards-Sinsky mu, both modes
* ----------------------------------------------------------------------------
* stability.sp    S-matrix from 10 MHz to 10 GHz with bond wires
* ----------------------------------------------------------------------------
* Port 1 returns to the board ground, port 2 to the IP's VSS pin. The 0.3 pF of
* the splitter stays on RFOUT as part of the two-port. There is no save line,
* because ngspice's S-parameter analysis keeps no S vectors once one is given.

.include benches/core.spice
.include benches/board.spice

vport1 rfin   0       dc 0 ac 1 portnum 1 z0 75
cload  rfout  vss_pin 0.3p
vport2 rfout  vss_pin dc 0 ac 1 portnum 2 z0 75

.csparam mode_high = {vdd}

.control
let Rbase = 75

* high gain
sp dec 40 10e6 10e9
wrs2p hg.s2p

* high linearity
alter vmode dc = mode_high
sp dec 40 10e6 10e9
wrs2p lg.s2p
.endc
.end
