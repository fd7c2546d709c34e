* ----------------------------------------------------------------------------
* nfet_w2_l015.spice    nfet_01v8 test cell, one-finger switch
* ----------------------------------------------------------------------------

.subckt nfet_w2_l015 D G S B
xm1    D      G      S      B      sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.57 as=0.57 pd=4.57 ps=4.57
.ends nfet_w2_l015
