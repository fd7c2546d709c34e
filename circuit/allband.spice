* ----------------------------------------------------------------------------
* allband.spice    LNA top level with lumped peaking inductors
* ----------------------------------------------------------------------------
* L1 and L2 are lumped models outside the drawn core, each with the series
* resistance that gives a Q of 8 at 1 GHz.

.subckt allband RFIN RFOUT MODE IREF VDD VSS
xcore  RFIN   RFOUT  MODE   IREF   X      C      B      P      VDD    VSS    allband_core

* ----------------------------------------------------------------------------
* Shunt peaking, P to B
* ----------------------------------------------------------------------------
l1     P      p_l1   42n
rl1    p_l1   B      33

* ----------------------------------------------------------------------------
* Series peaking, X to C
* ----------------------------------------------------------------------------
l2     X      x_l2   2n
rl2    x_l2   C      1.57

.ends allband
