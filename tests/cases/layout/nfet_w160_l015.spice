* ----------------------------------------------------------------------------
* nfet_w160_l015.spice    nfet_01v8 test cell, the inverter's M3
* ----------------------------------------------------------------------------

.subckt nfet_w160_l015 X G VSS
xm1    X      G      VSS    VSS    sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=40 ad=22.4 as=23.56 pd=171.2 ps=179.78
.ends nfet_w160_l015
