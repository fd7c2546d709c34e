* ----------------------------------------------------------------------------
* pfet_w120_l015.spice    pfet_01v8 test cell, the inverter's M4
* ----------------------------------------------------------------------------

.subckt pfet_w120_l015 X G VDD
xm1    X      G      VDD    VDD    sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=30 ad=16.8 as=17.96 pd=128.4 ps=136.98
.ends pfet_w120_l015
