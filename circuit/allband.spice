* ----------------------------------------------------------------------------
* allband.spice    LNA top level with lumped peaking inductors
* ----------------------------------------------------------------------------
* L1 and L2 stand for spiral inductors beside the drawn core. Each is a lumped
* model with the series resistance that gives a Q of 8 at 1 GHz.

.subckt allband RFIN RFOUT MODE IREF VDD VSS
xcore  RFIN   RFOUT  MODE   IREF   X      C      B      P      VDD    VSS    allband_core
xpeak  X      C      B      P                                               allband_peaking
xwells xcore.a xcore.out xcore.xcomb.n VDD                                  allband_wells
.ends allband

* ----------------------------------------------------------------------------
* Peaking inductors
* ----------------------------------------------------------------------------
.subckt allband_peaking X C B P

* shunt peaking, P to B
l1     P      p_l1   42n
rl1    p_l1   B      33

* series peaking, X to C
l2     X      x_l2   2n
rl2    x_l2   C      1.57

.ends allband_peaking

* ----------------------------------------------------------------------------
* Isolated p-well sidewalls
* ----------------------------------------------------------------------------
* Magic extracts each isolated p-well's area junction to its deep n-well but
* no sidewall, so the sidewall part stays here in every run, on nets that are
* labelled in the layout. The area part is in allband_wires for the schematic.
* The deep n-wells sit on VDD. Fixed values at the operating point, because
* the kit's pw2dn diode gives a spurious DC current in ngspice-45.
.subckt allband_wells A OUT N VDD

* M1 and M2 on A (120 um2, 44 um)
cwella   A      VDD    27.6f
* M6 on OUT (80 um2, 36 um)
cwellout OUT    VDD    21.4f
* S2 on its node N (27 um2, 25 um)
cwelln   N      VDD    11.8f

.ends allband_wells
