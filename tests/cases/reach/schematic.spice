* ----------------------------------------------------------------------------
* schematic.spice    two-level core for the reach check
* ----------------------------------------------------------------------------

.subckt allband_core IN OUT VDD VSS
xamp   IN     OUT    BIAS   VDD    VSS    amp_block
rbias  VDD    BIAS   10k
.ends allband_core

.subckt amp_block IN OUT BIAS VDD VSS
xm1    OUT    g      VSS    VSS    sky130_fd_pr__nfet_01v8 w=4 l=0.15
rg     BIAS   g      50k
cin    IN     g      1p
rd     VDD    OUT    1k
.ends amp_block
