* ----------------------------------------------------------------------------
* nfet_pocket.spice    nfet_01v8 test cell in an isolated p-well
* ----------------------------------------------------------------------------

.subckt nfet_pocket D G S VDD VSS
xm1    D      G      S      S      sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.28 as=2.28 pd=16.57 ps=16.57
.ends nfet_pocket
