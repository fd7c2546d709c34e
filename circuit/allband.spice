* ----------------------------------------------------------------------------
* allband.spice    LNA top level with its peaking inductors
* ----------------------------------------------------------------------------
* L1 and L2 sit beside the drawn core, each at a Q of 8 at 1 GHz. L1 is the
* kit's spirals, whose model file each configuration includes, because an
* include from here is dropped. The isolated p-wells' junctions that Magic
* does not extract are in allband_wells.spice.

.subckt allband RFIN RFOUT MODE IREF VDD VSS
xcore  RFIN   RFOUT  MODE   IREF   X      C      B      P      VDD    VSS    allband_core
xpeak  X      C      P      VDD    VSS                                        allband_peaking
xwells xcore.a xcore.d1 xcore.out xcore.n xcore.s1r xcore.d1ra xcore.d1r VDD allband_wells
.ends allband

* ----------------------------------------------------------------------------
* Peaking inductors
* ----------------------------------------------------------------------------
* L1 is two of the kit's ind_05_220 spirals in series, 21.5 nH with a Q of
* 9.0 at 1 GHz on their own; rl1 takes it to the Q of 8. L1 sits at the
* supply end of the CG load, under R1, so that the spirals' ends, 224 fF
* behind 5.4 kohm to the substrate each, load VDD and P rather than B.
* The kit has no 2 nH spiral with a Q of 8 (ind_03_90 reaches 4.6), so L2 is
* a lumped 2 nH at that Q carrying ind_03_90's end networks and bridge.
.subckt allband_peaking X C P VDD VSS

* shunt peaking, VDD to P
rl1    VDD    v_l1   1.9      $ Q of 8 at 1 GHz, driven at P with VDD grounded
xl1a   v_l1   m_l1   ct_l1a VSS    sky130_fd_pr__ind_05_220
xl1b   m_l1   P      ct_l1b VSS    sky130_fd_pr__ind_05_220

* series peaking, X to C
l2     X      x_l2   2n
rl2    x_l2   C      1.57
cl2x   X      x_sub  53.8f
rl2x   x_sub  VSS    21.56
cl2c   C      c_sub  53.8f
rl2c   c_sub  VSS    21.56
cl2b   X      x_br   8.34f
rl2b   x_br   C      50.1

.ends allband_peaking
