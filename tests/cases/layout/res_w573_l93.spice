* ----------------------------------------------------------------------------
* res_w573_l93.spice    res_high_po test cell, 5.73 um wide
* ----------------------------------------------------------------------------

.subckt res_w573_l93 P M VSS
xr1    P      M      VSS    sky130_fd_pr__res_high_po w=5.73 l=9.3
.ends res_w573_l93
