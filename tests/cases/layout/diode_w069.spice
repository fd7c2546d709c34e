* ----------------------------------------------------------------------------
* diode_w069.spice    diode_pw2nd_05v5 test cell, antenna diode
* ----------------------------------------------------------------------------

.subckt diode_w069 K VSS
xd1    VSS    K      sky130_fd_pr__diode_pw2nd_05v5 area=0.4761 perim=2.76
.ends diode_w069
