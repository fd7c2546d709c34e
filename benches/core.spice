* ----------------------------------------------------------------------------
* core.spice    drawn core with its peaking, wells and wire loads
* ----------------------------------------------------------------------------
* The core is instantiated here rather than through allband, so that its
* inner nets are reached as xcore.NET. Each such net is named in
* allband_core itself, so the name holds on the schematic and on the flat
* extracted core alike (python3 -m allband.reach checks every one). allband_wires comes from the configuration's wire_load: the
* estimate on the schematic, an empty stand-in on the extracted core.

.include circuit/allband_core.spice
.include circuit/allband.spice
.include circuit/allband_wells.spice

xcore  rfin   rfout  mode   iref_pin x    c      b      p      vdd_pin vss_pin allband_core
xpeak  x      c      p      vdd_pin vss_pin                                      allband_peaking
xwells xcore.a xcore.d1 xcore.out xcore.n xcore.s1r xcore.d1ra xcore.d1r
+      vdd_pin allband_wells
xwires rfin   xcore.a x     c      b      p      xcore.out
+      xcore.vg1 xcore.vcas xcore.vb5 xcore.vbn xcore.s1r
+      xcore.n1 xcore.g3 xcore.g4 xcore.g5 xcore.g5b xcore.n
+      xcore.d1 xcore.d1ra xcore.d1r
+      vdd_pin vss_pin allband_wires
