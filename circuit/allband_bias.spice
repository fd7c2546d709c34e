* ----------------------------------------------------------------------------
* allband_bias.spice    replica bias generator mirrored from IREF
* ----------------------------------------------------------------------------

.subckt allband_bias IREF VG1 VCAS VB5 VBN S1R D1R MODE VDD VSS

* ----------------------------------------------------------------------------
* Reference mirror
* ----------------------------------------------------------------------------
* 100 uA at 10 uA/um, gm/ID 7, VGS 0.86 V
xmn0   IREF   IREF   VSS    VSS    sky130_fd_pr__nfet_01v8 w=10 l=1   nf=2 ad=1.4 as=2.85 pd=10.56 ps=21.14
xmn1   VBP    IREF   VSS    VSS    sky130_fd_pr__nfet_01v8 w=10 l=1   nf=2 ad=1.4 as=2.85 pd=10.56 ps=21.14
* 12 fingers of 5 um at 8.3 uA each; every pfet below copies this finger
xmp0   VBP    VBP    VDD    VDD    sky130_fd_pr__pfet_01v8 w=60  l=0.5 nf=12 ad=8.4 as=9.85 pd=63.36 ps=73.94

* ----------------------------------------------------------------------------
* Inverter bias: M3 replica, 2 of M3's 60 fingers at 167 uA in HG
* ----------------------------------------------------------------------------
* M3 runs at VDS = X, a pfet VSG under VDD, so its current follows the supply
* and is highest on fast transistors, where X is highest. The replica keeps
* that: one held at X would give every corner tt's current, and fast and hot
* would then lack the current that its noise figure needs.
* MP1: 20 of MP0's fingers, 167 uA, for the HG noise figure at ff, 1.71 V,
* 85 C. In LG, SL puts MN2's 16.5 uA on the line, so M3 runs 10 % lower,
* where M1's headroom at the LG -20 dBm peak has no more to give.
xmp1   VBN    VBP    VDD    VDD    sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=20 ad=14.0 as=15.45 pd=105.6 ps=116.18
xmn2   LGS    IREF   VSS    VSS    sky130_fd_pr__nfet_01v8 w=1.65 l=1 nf=1 ad=0.4703 as=0.4703 pd=3.87 ps=3.87  $ MN0's 10 uA/um
xsl    VBN    MODE   LGS    VSS    sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.285 as=0.285 pd=2.57 ps=2.57      $ on in LG only
xm3r   VBN    VBN    VSS    VSS    sky130_fd_pr__nfet_01v8 w=8   l=0.15 nf=2 ad=1.12 as=2.28 pd=8.56 ps=17.14
* 2 pF on every bias line, top plate on the line
xcbn   VBN    VSS    sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* ----------------------------------------------------------------------------
* Combiner bias: MP2 feeds the M5 replica, one of M5a and M5b's 18 fingers
* ----------------------------------------------------------------------------
* The replica and its cascode are drawn in the combiner's row, and sit in
* allband_core.
* MP2: 29 of MP0's fingers, 242 uA, about a finger's share of 4.5 mA
xmp2   VB5    VBP    VDD    VDD    sky130_fd_pr__pfet_01v8 w=145 l=0.5 nf=29 ad=21.025 as=21.025 pd=158.41 ps=158.41
xcb5   VB5    VSS    sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* ----------------------------------------------------------------------------
* CG gate bias: MP3 and a sixfold copy of M1's divider
* ----------------------------------------------------------------------------
* MP3 feeds the VG1 replica, M1R on its cascode M2RA, which allband_cg draws
* beside M1. M1R's source returns here on S1R. Each replica resistor is six
* series copies of the one it stands for, heads and all, so the ratio holds at
* every resistor corner.
* MP3: as MP0, 100 uA
xmp3   VG1    VBP    VDD    VDD    sky130_fd_pr__pfet_01v8 w=60  l=0.5 nf=12 ad=8.4 as=9.85 pd=63.36 ps=73.94
xrar1  S1R    ra1    VSS    sky130_fd_pr__res_high_po w=5.73 l=6.6
xrar2  ra1    ra2    VSS    sky130_fd_pr__res_high_po w=5.73 l=6.6
xrar3  ra2    ra3    VSS    sky130_fd_pr__res_high_po w=5.73 l=6.6
xrar4  ra3    ra4    VSS    sky130_fd_pr__res_high_po w=5.73 l=6.6
xrar5  ra4    ra5    VSS    sky130_fd_pr__res_high_po w=5.73 l=6.6
xrar6  ra5    VSS    VSS    sky130_fd_pr__res_high_po w=5.73 l=6.6
xraur1 VDD    rau1   VSS    sky130_fd_pr__res_high_po w=0.69 l=14
xraur2 rau1   rau2   VSS    sky130_fd_pr__res_high_po w=0.69 l=14
xraur3 rau2   rau3   VSS    sky130_fd_pr__res_high_po w=0.69 l=14
xraur4 rau3   rau4   VSS    sky130_fd_pr__res_high_po w=0.69 l=14
xraur5 rau4   rau5   VSS    sky130_fd_pr__res_high_po w=0.69 l=14
xraur6 rau5   S1R    VSS    sky130_fd_pr__res_high_po w=0.69 l=14
xcg1   VG1    VSS    sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* ----------------------------------------------------------------------------
* Cascode bias: one finger of M2 on a copy of M1's drain
* ----------------------------------------------------------------------------
* M2R runs one of M2's 18 fingers at one eighteenth of I1, with its source
* D1R where M1's drain should sit, about 0.36 V above A at tt. RCU pulls AR
* to twice the supply share that R_AU gives A, so 0.1 V of that lift is a
* supply ratio that does not follow the resistor corner, as Vdsat1 does not.
* Built from resistance alone, the lift left M1's drain 17 mV under its rule
* at ss with low R and C. Single scaled instances, because a few percent
* here moves only M1's drain.
* MP4: 4 of MP0's 12 fingers, 33 uA
xmp4   VCAS   VBP    VDD    VDD    sky130_fd_pr__pfet_01v8 w=20  l=0.5 nf=4  ad=2.8 as=4.25 pd=21.12 ps=31.7
* own isolated p-well on D1R, as M2's is on d1
xm2r   VCAS   VCAS   D1R    D1R    sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.14 as=1.14 pd=8.57 ps=8.57
xrc2   D1R    AR     VSS    sky130_fd_pr__res_high_po w=0.69 l=17.8   $ 8.9 kohm, 0.27 V at MP4's 30 uA from AR up to D1R
xrc1   AR     VSS    VSS    sky130_fd_pr__res_high_po w=5.73 l=140.9  $ 8.1 kohm, AR at 0.43 V at tt with RCU
xrcu   VDD    AR     VSS    sky130_fd_pr__res_high_po w=0.35 l=60     $ 61 kohm, a 0.21 V supply share at AR, twice R_AU's at A
xccas  VCAS   VSS    sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

.ends allband_bias
