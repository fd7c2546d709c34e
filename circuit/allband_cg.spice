* ----------------------------------------------------------------------------
* allband_cg.spice    cascoded common-gate input stage
* ----------------------------------------------------------------------------

.subckt allband_cg A C VG1 VCAS B P MODE VDD VSS

* ----------------------------------------------------------------------------
* Common-gate pair
* ----------------------------------------------------------------------------
* M1's isolated p-well is tied to A and M2's to d1, so neither has body
* effect. A's sidewall junction is in allband_wells at the level above.
xm1   d1   g1   A    A    sky130_fd_pr__nfet_01v8 w=6.0  l=0.15 nf=6  ad=0.84 as=1.13 pd=7.68 ps=10.26  $ 1 um fingers, the replica's own; (1 + A) gm1 + 1/R_th near 1/70 ohm
xm2   B    VCAS d1   d1   sky130_fd_pr__nfet_01v8 w=72   l=0.15 nf=18 ad=10.08 as=11.24 pd=77.04 ps=85.62  $ 4 um fingers at 33 uA, moderate inversion for VCAS headroom

* ----------------------------------------------------------------------------
* Input DC path and gate bias
* ----------------------------------------------------------------------------
* R_A and the pull-up R_AU set A as 0.106 V of divided supply plus I1 times
* their 421 ohm Thevenin resistance. A alone on R_A would follow the sheet
* resistance, 15 % each way, which is wider than A's 0.30 to 0.40 V window.
xra   A    VSS  VSS  sky130_fd_pr__res_high_po w=5.73 l=6.6   $ 447 ohm
xrau  VDD  A    VSS  sky130_fd_pr__res_high_po w=0.69 l=14    $ 7.12 kohm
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
xr1b  B    n1   VSS  sky130_fd_pr__res_high_po w=5.73 l=9.3   $ 600 ohm, equal to R1, sets the step near 6 dB
xcs1  n1   n2   sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56    $ 10 pF, 0.4 dB LG rise at 50 MHz
xs1   n2   MODE VSS  VSS  sky130_fd_pr__nfet_01v8 w=16   l=0.15 nf=4  ad=2.24 as=3.4 pd=17.12 ps=25.7 $ 40 ohm on, small off capacitance

.ends allband_cg
