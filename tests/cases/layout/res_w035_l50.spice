* ----------------------------------------------------------------------------
* res_w035_l50.spice    res_high_po test cell, 0.35 um wide
* ----------------------------------------------------------------------------

.subckt res_w035_l50 P M VSS
xr1    P      M      VSS    sky130_fd_pr__res_high_po w=0.35 l=50
.ends res_w035_l50
