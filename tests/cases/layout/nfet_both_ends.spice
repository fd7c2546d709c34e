* ----------------------------------------------------------------------------
* nfet_both_ends.spice    nfet_01v8 test cell, gates contacted at both ends
* ----------------------------------------------------------------------------

.subckt nfet_both_ends D G VSS
xm1    D      G      VSS    VSS    sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.24 as=2.24 pd=17.12 ps=17.12
.ends nfet_both_ends
