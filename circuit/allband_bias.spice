* ----------------------------------------------------------------------------
* allband_bias.spice    replica bias generator mirrored from IREF
* ----------------------------------------------------------------------------

.subckt allband_bias IREF VG1 VCAS VB5 VBN VDD VSS

* ----------------------------------------------------------------------------
* Reference mirror
* ----------------------------------------------------------------------------
* 100 uA at 10 uA/um, gm/ID 7, VGS 0.86 V
xmn0   IREF   IREF   VSS    VSS    sky130_fd_pr__nfet_01v8 w=10 l=1   nf=2 ad=1.45 as=2.9  pd=10.58 ps=21.16
xmn1   VBP    IREF   VSS    VSS    sky130_fd_pr__nfet_01v8 w=10 l=1   nf=2 ad=1.45 as=2.9  pd=10.58 ps=21.16
* 3.3 uA/um, gm/ID 8.5, VSG 1.18 V, Vdsat 0.2 V
xmp0   VBP    VBP    VDD    VDD    sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=6 ad=4.35 as=5.8  pd=31.74 ps=42.32

* ----------------------------------------------------------------------------
* Inverter bias: M3 replica, 1/20 of M3 at 233 uA
* ----------------------------------------------------------------------------
* M3 runs at VDS = X, about 0.1 V below the replica's VGS, so it carries about
* 4.1 mA rather than twenty times 233 uA.
xmp1   VBN    VBP    VDD    VDD    sky130_fd_pr__pfet_01v8 w=70 l=0.5 nf=14 ad=10.15 as=11.6 pd=74.06 ps=84.64
xm3r   VBN    VBN    VSS    VSS    sky130_fd_pr__nfet_01v8 w=8   l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58  ps=17.16
* 2 pF on every bias line, top plate on the line
xcbn   VBN    VSS    sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* ----------------------------------------------------------------------------
* Combiner bias: M5 replica, 1/45 of M5a + M5b at 100 uA
* ----------------------------------------------------------------------------
* M5r: 99 um over 45; its VDS is VGS, 0.4 V above M5's, which the narrow
* finger offsets to about 5 % low at tt (4.26 mA)
xmp2   VB5    VBP    VDD    VDD    sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=6 ad=4.35 as=5.8  pd=31.74 ps=42.32
xm5r   VB5    VB5    VSS    VSS    sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 nf=1 ad=0.638 as=0.638 pd=5.02 ps=5.02
xcb5   VB5    VSS    sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* ----------------------------------------------------------------------------
* CG gate bias: M1 and R_A replica, 1/10 of M1 over 10 R_A at 63 uA
* ----------------------------------------------------------------------------
* M1 is a degenerated mirror of this branch, so I1 is ten times its current.
* The replica is a single 0.8 um finger, below the 2 um finger of M1's two, so
* the ratio rests on this simulation (0.57 mA at tt) until the corners close.
* MP3: 19/30 of MP0, 63 uA
xmp3   VG1    VBP    VDD    VDD    sky130_fd_pr__pfet_01v8 w=19 l=0.5 nf=4 ad=2.755 as=4.133 pd=20.16 ps=30.24
xm1r   VG1    VG1    S1R    S1R    sky130_fd_pr__nfet_01v8 w=0.8 l=0.18 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
* 4.79 kohm, ten times R_A with its contact head
xrar   S1R    VSS    VSS    sky130_fd_pr__res_high_po w=5.73 l=83.2
xcg1   VG1    VSS    sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* ----------------------------------------------------------------------------
* Cascode bias: M2 replica on a copy of A and M1's drain
* ----------------------------------------------------------------------------
* The replica's source sits on two resistor drops (13 R_A over 10 R_A), its
* p-well at the first, as M2's source sits on M1's drain with its p-well on A.
* The upper drop holds M1's drain near A + 0.36 V.
* MP4: 19/30 of MP0, 63 uA
xmp4   VCAS   VBP    VDD    VDD    sky130_fd_pr__pfet_01v8 w=19 l=0.5 nf=4 ad=2.755 as=4.133 pd=20.16 ps=30.24
* M2 over ten at I1 over ten, same VGS
xm2r   VCAS   VCAS   D1R    AR     sky130_fd_pr__nfet_01v8 w=6.4 l=0.15 nf=2 ad=0.928 as=1.856 pd=7.0 ps=14.0
xrc2   D1R    AR     VSS    sky130_fd_pr__res_high_po w=5.73 l=110
xrc1   AR     VSS    VSS    sky130_fd_pr__res_high_po w=5.73 l=83.2
xccas  VCAS   VSS    sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

.ends allband_bias
