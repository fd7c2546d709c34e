* ----------------------------------------------------------------------------
* mim_w212.spice    cap_mim_m3_1 test cell, 212 um square
* ----------------------------------------------------------------------------

.subckt mim_w212 TOP BOT
xc1    TOP    BOT    sky130_fd_pr__cap_mim_m3_1 w=212 l=212
.ends mim_w212
