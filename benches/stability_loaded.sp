stability_loaded bench: Edwards-Sinsky mu with an allowance for L2's leads
* ----------------------------------------------------------------------------
* stability_loaded.sp    stability with 60 fF on X and C
* ----------------------------------------------------------------------------
* The stability bench with 60 fF from each end of L2 (X and C) to the IP's VSS
* pin, standing for the inductor's leads. L2 already carries its own end
* capacitance (ind_03_90's 53.8 fF behind 21.6 ohm at each end), so the
* allowance is counted on top of it. There is no
* save line, because ngspice's S-parameter analysis keeps no S vectors once
* one is given.

.include benches/core.spice
.include benches/board.spice

vport1 rfin   0       dc 0 ac 1 portnum 1 z0 75
cload  rfout  vss_pin 0.3p
vport2 rfout  vss_pin dc 0 ac 1 portnum 2 z0 75

* L2 leads
cleadx x      vss_pin 60f
cleadc c      vss_pin 60f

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
