* ----------------------------------------------------------------------------
* allband_comb.spice    CS/SF combiner with the gain-mode switch
* ----------------------------------------------------------------------------

.subckt allband_comb B C VB5 OUT MODE G5 G5B N VDD VSS

* ----------------------------------------------------------------------------
* Common-source pair
* ----------------------------------------------------------------------------
* C_G5 is split, one 1.03 pF half per device, each passing 0.93 of its input
* to the gate. Bottom plates are on the gate side.
xcg5a  C      G5     sky130_fd_pr__cap_mim_m3_1 w=22.6 l=22.6
xcg5b  N      G5B    sky130_fd_pr__cap_mim_m3_1 w=22.6 l=22.6
* 44 kohm, high-pass corner near 3 MHz
xr5a   VB5    G5     VSS    sky130_fd_pr__res_high_po w=0.35 l=43
xr5b   VB5    G5B    VSS    sky130_fd_pr__res_high_po w=0.35 l=43
* gm/ID 7.3 at 2.17 mA, fT 63 GHz; width held down by the load on C
xm5a   OUT    G5     VSS    VSS    sky130_fd_pr__nfet_01v8 w=49.5 l=0.15 nf=9 ad=7.7275 as=7.7 pd=57.81 ps=57.8
xm5b   OUT    G5B    VSS    VSS    sky130_fd_pr__nfet_01v8 w=49.5 l=0.15 nf=9 ad=7.7275 as=7.7 pd=57.81 ps=57.8

* ----------------------------------------------------------------------------
* Source follower
* ----------------------------------------------------------------------------
* 5 um fingers at 4.3 mA. The width lowers VGS6, so OUT sits higher and M5a
* keeps its headroom in LG at -20 dBm on the slow corners.
* Isolated p-well tied to OUT removes the body effect from Vgs6.
xm6    VDD    B      OUT    OUT    sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14 as=15.45 pd=105.6 ps=116.18

* ----------------------------------------------------------------------------
* Mode switch
* ----------------------------------------------------------------------------
* S2 sits at the C level (0.75 V) rather than at the gate bias (0.91 V),
* which leaves it 0.2 V more overdrive. Isolated p-well tied to N.
* 200 ohm at tt, 320 ohm at ss 1.71 V -20 C.
xs2    C      MODE_B N      N      sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.28 as=2.28 pd=16.57 ps=16.57
* LG hold, grounds N so C_G5B holds G5B at its bias
xs4    N      MODE   VSS    VSS    sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.14 as=1.14 pd=8.57 ps=8.57
* LG dummy on C in place of the M5b branch, so C sees the same load in
* both modes. D floats in HG.
xcd    C      D      sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3
xs3    D      MODE   VSS    VSS    sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.57 as=0.57 pd=4.57 ps=4.57

* ----------------------------------------------------------------------------
* Mode logic
* ----------------------------------------------------------------------------
* Pull-down biased from VB5, about 1.6 uA at every corner
xpd    MODE   VB5    VSS    VSS    sky130_fd_pr__nfet_01v8 w=2 l=20 nf=1 ad=0.57 as=0.57 pd=4.57 ps=4.57
xinvn  MODE_B MODE   VSS    VSS    sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.57 as=0.57 pd=4.57 ps=4.57
xinvp  MODE_B MODE   VDD    VDD    sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.14 as=1.14 pd=8.57 ps=8.57

.ends allband_comb
