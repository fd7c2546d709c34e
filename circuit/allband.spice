* ----------------------------------------------------------------------------
* allband.spice    LNA top level with lumped peaking inductors
* ----------------------------------------------------------------------------
* L1 and L2 stand for spiral inductors beside the drawn core. Each is a lumped
* model with the series resistance that gives a Q of 8 at 1 GHz. The isolated
* p-wells' junctions that Magic does not extract are in allband_wells.spice.

.subckt allband RFIN RFOUT MODE IREF VDD VSS
xcore  RFIN   RFOUT  MODE   IREF   X      C      B      P      VDD    VSS    allband_core
xpeak  X      C      B      P                                               allband_peaking
xwells xcore.a xcore.xcg.d1 xcore.out xcore.xcomb.n xcore.s1r xcore.xcg.d1ra xcore.xbias.d1r VDD allband_wells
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
