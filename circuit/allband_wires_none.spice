* ----------------------------------------------------------------------------
* allband_wires_none.spice    empty wire load for extracted runs
* ----------------------------------------------------------------------------
* The extracted netlist carries the wiring and the MIM bottom plates.

.subckt allband_wires RFIN A X C B P OUT VG1 VCAS VB5 VBN S1R S1D G3 G4 G5 G5B S2N D1 D1RA D1R VDD VSS
.ends allband_wires
