* ----------------------------------------------------------------------------
* res_w573_l081.spice    res_high_po test cell, the damping resistor
* ----------------------------------------------------------------------------

.subckt res_w573_l081 P M VSS
xr1    P      M      VSS    sky130_fd_pr__res_high_po w=5.73 l=0.81
.ends res_w573_l081
