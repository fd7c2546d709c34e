* ----------------------------------------------------------------------------
* allband_inv.spice    current-reuse inverter with split coupled gates
* ----------------------------------------------------------------------------

.subckt allband_inv A X VBN G3 G4 VDD VSS

* ----------------------------------------------------------------------------
* Amplifying pair
* ----------------------------------------------------------------------------
* M3 and its two-finger VBN replica share the 4 um finger. The width is
* there for M3's flicker noise: a longer M3 lost more gm than noise.
* M3: 18 uA/um at 4.3 mA, gm/ID 11.8, Cgg 178 fF
xm3    X      G3     VSS    VSS    sky130_fd_pr__nfet_01v8 w=240 l=0.15 nf=60 ad=33.6 as=33.6 pd=256.8 ps=256.8
* M4: 20 uA/um, gm/ID 5.5, Cgg 210 fF; wide, because its flicker noise is
* negligible. 54 fingers of 4 um, contacted at both ends, keep the
* distributed poly of its gate under 2 ohm (1.98 ohm), where 50 gave 2.13.
* 64 fingers of 3.125 um got there too but cost 0.07 dB of noise figure at
* ff_hot, because the narrower finger moves the model's width terms.
xm4    X      G4     VDD    VDD    sky130_fd_pr__pfet_01v8 w=216 l=0.15 nf=54 ad=30.24 as=30.24 pd=231.12 ps=231.12

* ----------------------------------------------------------------------------
* Gate coupling
* ----------------------------------------------------------------------------
* 5 pF each, 25 times the gate load, so both gates get the whole of A.
* Their bottom plates (39 fF each) face the gates and still load A through
* the 5 pF, so the inverter's input is near 0.87 pF in all.
xca3   A      G3     sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xca4   A      G4     sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* ----------------------------------------------------------------------------
* Gate bias
* ----------------------------------------------------------------------------
* RBN: 51 kohm, G3 corner 0.6 MHz
xrbn   VBN    G3     VSS    sky130_fd_pr__res_high_po w=0.35 l=50
* RB: 51 kohm, Miller-reduced to about 9 kohm at G4, corner near 3 MHz
xrb    X      G4     VSS    sky130_fd_pr__res_high_po w=0.35 l=50

* ----------------------------------------------------------------------------
* Gain-setting load
* ----------------------------------------------------------------------------
* The pair alone has a gain near 10. 158 ohm to AC ground sets A near 5.5
* with less noise than attenuating the gates, which would scale the devices'
* noise up by the attenuation. The 34 pF MIM holds A within about 2 dB down
* to 50 MHz. A MOS capacitor here left inversion at ss, cold, where X is
* near 0.48 V, and lost the 50 MHz match; the MIM is linear and bias-free,
* with its bottom plate on VSS.
xrl    X      xl     VSS    sky130_fd_pr__res_high_po w=5.73 l=1.5
xcl    xl     VSS    sky130_fd_pr__cap_mim_m3_1 w=130 l=130

.ends allband_inv
