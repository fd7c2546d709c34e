* ----------------------------------------------------------------------------
* nfet_w8_l018.spice    nfet_01v8 test cell, two 4 um fingers
* ----------------------------------------------------------------------------

.subckt nfet_w8_l018 D G S B
xm1    D      G      S      B      sky130_fd_pr__nfet_01v8 w=8 l=0.18 nf=2 ad=1.12 as=2.28 pd=8.56 ps=17.14
.ends nfet_w8_l018
