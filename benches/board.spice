* ----------------------------------------------------------------------------
* board.spice    board supply, bond wires and reference current
* ----------------------------------------------------------------------------
* Bond wires are 1 nH with 0.314 ohm, a Q of 20 at 1 GHz. The RF source returns
* to the board ground (node 0) and the load to the IP's own VSS pin.

vsupply supply   0        {vdd}
lvdd    supply   vdd_wire 1n
rvdd    vdd_wire vdd_pin  0.314
lvss    0        vss_wire 1n
rvss    vss_wire vss_pin  0.314
iref    supply   iref_pin 100u

* MODE driver with a series resistor; the resistor is raised to leave the pin open
vmode   mode_drive 0      0
rmode   mode_drive mode   1k
