* ----------------------------------------------------------------------------
* allband_cg.spice    cascoded common-gate input stage
* ----------------------------------------------------------------------------

.subckt allband_cg A C VG1 VCAS B P MODE VDD VSS

* ----------------------------------------------------------------------------
* Common-gate pair
* ----------------------------------------------------------------------------
* M1 and M2 share one isolated p-well tied to A. The p-well to deep n-well
* junction is not drawn here and must be carried with the wire load on A.
xm1   d1   g1   A    A    sky130_fd_pr__nfet_01v8 w=8    l=0.18 nf=2  ad=1.16  as=2.32  pd=8.58  ps=17.16 $ gm/ID 4.6 at 0.58 mA, (1 + A) gm1 + 1/R_A near 1/70 ohm
xm2   B    VCAS d1   A    sky130_fd_pr__nfet_01v8 w=64   l=0.15 nf=16 ad=9.28  as=10.44 pd=68.64 ps=77.22 $ gm/ID 13.5, low VGS for VCAS headroom

* ----------------------------------------------------------------------------
* Input DC path and gate bias
* ----------------------------------------------------------------------------
xra   A    VSS  VSS  sky130_fd_pr__res_high_po w=5.73 l=7.17  $ 480 ohm, A near 0.30 V at 0.63 mA
xrg1  VG1  g1   VSS  sky130_fd_pr__res_high_po w=0.35 l=100   $ 100 kohm, keeps the boost corner near 0.5 MHz
xcg1  g1   C    sky130_fd_pr__cap_mim_m3_1 w=38.6  l=38.6     $ 3 pF, bottom plate on the driven node C

* ----------------------------------------------------------------------------
* Load
* ----------------------------------------------------------------------------
xr1   VDD  P    VSS  sky130_fd_pr__res_high_po w=5.73 l=9.3   $ 600 ohm, A_CG of 7 with 42 nH peaking

* ----------------------------------------------------------------------------
* Low-gain shunt
* ----------------------------------------------------------------------------
* C_S1 has its bottom plate on the S1 drain, so the plate parasitic is shorted
* in LG and sits behind R1b in HG. MODE has no pull-down in this block.
xr1b  B    n1   VSS  sky130_fd_pr__res_high_po w=5.73 l=10.6  $ 674 ohm, 1.12 R1 with S1 gives a 5.4 dB step
xcs1  n1   n2   sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56    $ 10 pF, 0.4 dB LG rise at 50 MHz
xs1   n2   MODE VSS  VSS  sky130_fd_pr__nfet_01v8 w=16   l=0.15 nf=4  ad=2.32  as=3.48  pd=17.16 ps=25.74 $ 40 ohm on, small off capacitance

.ends allband_cg
