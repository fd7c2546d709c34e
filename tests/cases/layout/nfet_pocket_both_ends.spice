* ----------------------------------------------------------------------------
* nfet_pocket_both_ends.spice    pocket nfet test cell, gates contacted at both ends
* ----------------------------------------------------------------------------

.subckt nfet_pocket_both_ends D G S VDD VSS
xm1    D      G      S      S      sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.12 as=2.28 pd=8.56 ps=17.14
.ends nfet_pocket_both_ends
