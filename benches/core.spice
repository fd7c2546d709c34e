* ----------------------------------------------------------------------------
* core.spice    drawn core with its peaking, wells and wire loads
* ----------------------------------------------------------------------------
* The core is instantiated here rather than through allband, so that inner
* nets are reached as xcore.BLOCK.NET in the schematic and in the extracted
* netlist alike. allband_wires comes from the configuration's wire_load: the
* estimate on the schematic, an empty stand-in on the extracted core.

.include circuit/allband_core.spice
.include circuit/allband.spice
.include circuit/allband_wells.spice

xcore  rfin   rfout  mode   iref_pin x    c      b      p      vdd_pin vss_pin allband_core
xpeak  x      c      p      vdd_pin vss_pin                                      allband_peaking
xwells xcore.a xcore.xcg.d1 xcore.out xcore.xcomb.n xcore.s1r xcore.xcg.d1ra xcore.xbias.d1r
+      vdd_pin allband_wells
xwires rfin   xcore.a x     c      b      p      xcore.out
+      xcore.vg1 xcore.vcas xcore.vb5 xcore.vbn xcore.s1r
+      xcore.xcg.n1 xcore.xinv.g3 xcore.xinv.g4 xcore.xcomb.g5 xcore.xcomb.g5b xcore.xcomb.n
+      xcore.xcg.d1 xcore.xcg.d1ra xcore.xbias.d1r
+      vdd_pin vss_pin allband_wires
