* ----------------------------------------------------------------------------
* allband_core.spice    drawn core: blocks, coupling and decoupling
* ----------------------------------------------------------------------------
* X, C, B and P leave the core for the lumped peaking inductors. Only kit
* devices are allowed here, because this is the cell that LVS compares. The
* nets that the level above reaches inside the core (the isolated p-wells'
* nodes, the gates and S1's drain) are named here, so that the schematic and
* the flat extracted core give each the same name.

.subckt allband_core RFIN RFOUT MODE IREF X C B P VDD VSS

* ----------------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------------
xinv   A      X      VBN    G3     G4     VDD    VSS                                                     allband_inv
xcg    A      C      VG1    VCAS   S1R    B      P      MODE   G1     D1     D1RA   N1     VDD    VSS    allband_cg
xcomb  B      C      VB5    OUT    MODE   G5     G5B    N      VDD    VSS                                allband_comb
xbias  IREF   VG1    VCAS   VB5    VBN    S1R    D1R    MODE   VDD    VSS                                allband_bias

* ----------------------------------------------------------------------------
* Combiner bias replica
* ----------------------------------------------------------------------------
* M5R is one of M5a and M5b's 18 fingers, drawn in their row and fed by MP2 in
* allband_bias. M5's drain is OUT, a VGS under B, and OUT moves with the
* supply and rises 0.16 V in LG. MC5 cascodes the replica with its gate on B,
* so M5R's drain follows OUT too and the combiner's current holds over supply
* and mode. MC5's body on VSS puts M5R's drain about 0.1 V under OUT in HG,
* where MC5 stays saturated under VB5. In LG on fast transistors at 1.89 V it
* leaves saturation, and the combiner then runs 2 % over its HG current.
xmc5   VB5    B      D5R    VSS    sky130_fd_pr__nfet_01v8 w=5   l=0.15 nf=1 ad=1.425 as=1.425 pd=10.57 ps=10.57
xm5r   D5R    VB5    VSS    VSS    sky130_fd_pr__nfet_01v8 w=5.5 l=0.15 nf=1 ad=1.5675 as=1.5675 pd=11.57 ps=11.57

* ----------------------------------------------------------------------------
* Boost-loop damping
* ----------------------------------------------------------------------------
* In parallel with L2 outside the core. L2's Q rises to about 60 near 7 GHz,
* where it resonates with the load on X and C. RD takes that Q down to about 2
* while it stays ten times L2's reactance in the band.
xrd    X      C      VSS    sky130_fd_pr__res_high_po w=5.73 l=2   $ 186 ohm

* ----------------------------------------------------------------------------
* Coupling capacitors
* ----------------------------------------------------------------------------
* C_IN, 120 pF: 27 ohm at 50 MHz, where the match is worst at ff_cold. Its
* bottom plate faces RFIN, where the 75 ohm source swamps its load.
xcin   A      RFIN   sky130_fd_pr__cap_mim_m3_1 w=228 l=228
* C_OUT's bottom plate faces OUT, driven by the follower. 90 pF keeps the
* corner with 75 ohm and the follower's 30 ohm near 17 MHz.
xcout  RFOUT  OUT    sky130_fd_pr__cap_mim_m3_1 w=212 l=212

* ----------------------------------------------------------------------------
* Supply decoupling
* ----------------------------------------------------------------------------
xdecap VDD    VSS    allband_decap

.ends allband_core
