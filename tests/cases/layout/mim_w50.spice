* ----------------------------------------------------------------------------
* mim_w50.spice    cap_mim_m3_1 test cell, 50 um square
* ----------------------------------------------------------------------------

.subckt mim_w50 TOP BOT
xc1    TOP    BOT    sky130_fd_pr__cap_mim_m3_1 w=50 l=50
.ends mim_w50
