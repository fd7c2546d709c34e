* ----------------------------------------------------------------------------
* pfet_w30_l05.spice    pfet_01v8 test cell, gates strapped at both ends
* ----------------------------------------------------------------------------

.subckt pfet_w30_l05 D G S B
xm1    D      G      S      B      sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=6 ad=4.2 as=5.65 pd=31.68 ps=42.26
.ends pfet_w30_l05
