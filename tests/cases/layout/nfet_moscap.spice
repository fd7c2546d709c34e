* ----------------------------------------------------------------------------
* nfet_moscap.spice    nfet_01v8 MOS capacitor test cell
* ----------------------------------------------------------------------------

.subckt nfet_moscap G VSS
xm1    VSS    G      VSS    VSS    sky130_fd_pr__nfet_01v8 w=100 l=6 nf=20 ad=14 as=15.45 pd=105.6 ps=116.18
.ends nfet_moscap
