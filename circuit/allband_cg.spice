* ----------------------------------------------------------------------------
* allband_cg.spice    cascoded common-gate input stage
* ----------------------------------------------------------------------------

.subckt allband_cg A C VG1 VCAS S1R B P MODE G1 D1 D1RA N1 VDD VSS

* ----------------------------------------------------------------------------
* Common-gate pair
* ----------------------------------------------------------------------------
* M1's isolated p-well is tied to A and M2's to D1, so neither has body
* effect. A's sidewall junction is in allband_wells at the level above.
xm1   D1   G1   A    A    sky130_fd_pr__nfet_01v8 w=6.0  l=0.15 nf=6  ad=0.84 as=1.13 pd=7.68 ps=10.26  $ 1 um fingers, the replica's own; (1 + A) gm1 + 1/R_th near 1/70 ohm
xm2   B    VCAS D1   D1   sky130_fd_pr__nfet_01v8 w=72   l=0.15 nf=18 ad=10.08 as=11.24 pd=77.04 ps=85.62  $ 4 um fingers at 33 uA, moderate inversion for VCAS headroom

* ----------------------------------------------------------------------------
* VG1 replica
* ----------------------------------------------------------------------------
* M1R is one of M1's fingers, on the sixfold copy of M1's divider in
* allband_bias, which it meets at S1R. M1 is a degenerated mirror of this
* branch, so I1 is six times MP3's current. M2RA, three of M2's fingers under
* VCAS, holds M1R's drain where M1's sits, because M1 at l = 0.15 carries 20 %
* less at 0.35 V than at its VGS. Both are drawn under M1, each in its own
* isolated p-well on its source, so that a gradient across the core does not
* reach I1.
xm2ra VG1  VCAS D1RA D1RA sky130_fd_pr__nfet_01v8 w=12   l=0.15 nf=3  ad=2.26 as=2.26 pd=17.13 ps=17.13
xm1r  D1RA VG1  S1R  S1R  sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 nf=1  ad=0.285 as=0.285 pd=2.57 ps=2.57

* ----------------------------------------------------------------------------
* Input DC path and gate bias
* ----------------------------------------------------------------------------
* R_A and the pull-up R_AU set A as 0.106 V of divided supply plus I1 times
* their 421 ohm Thevenin resistance. A alone on R_A would follow the sheet
* resistance, 15 % each way, which is wider than A's 0.30 to 0.40 V window.
xra   A    VSS  VSS  sky130_fd_pr__res_high_po w=5.73 l=6.6   $ 447 ohm
xrau  VDD  A    VSS  sky130_fd_pr__res_high_po w=0.69 l=14    $ 7.12 kohm
xrg1  VG1  G1   VSS  sky130_fd_pr__res_high_po w=0.35 l=100   $ 100 kohm, keeps the boost corner near 0.5 MHz
xcg1  G1   C    sky130_fd_pr__cap_mim_m3_1 w=38.6  l=38.6     $ 3 pF, bottom plate on the driven node C

* ----------------------------------------------------------------------------
* Load
* ----------------------------------------------------------------------------
xr1   B    P    VSS  sky130_fd_pr__res_high_po w=5.73 l=9.3   $ 600 ohm from B to P, so that L1's spiral ends sit off B

* ----------------------------------------------------------------------------
* Low-gain shunt
* ----------------------------------------------------------------------------
* In LG S1 joins R1b from B to VDD, beside L1 and R1, and the load falls to
* about R1 || R1b with no DC block; B then sits 0.17 V higher. In HG S1 is
* off and R1b hangs from B on S1's off drain alone, where a branch through a
* series capacitor to VSS would leave its plates on B at RF. N1 takes its DC
* level from B. S1's gate comes from a local inverter, because MODE is high
* in LG.
xr1b  B    N1   VSS  sky130_fd_pr__res_high_po w=5.73 l=9.3   $ 600 ohm, equal to R1, sets the step near 6 dB
xs1   N1   S1G  VDD  VDD  sky130_fd_pr__pfet_01v8 w=60   l=0.15 nf=12 ad=8.4 as=9.85 pd=63.36 ps=73.94 $ full VDD on its gate: 42 to 58 ohm over the corners, under a tenth of R1b
xs1n  S1G  MODE VSS  VSS  sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1  ad=0.57 as=0.57 pd=4.57 ps=4.57    $ MODE's inverter for S1's gate: a static level, so small;
xs1p  S1G  MODE VDD  VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1  ad=0.57 as=0.57 pd=4.57 ps=4.57    $ fingers as tall as the nfet's, so both gate bars meet on one line

.ends allband_cg
