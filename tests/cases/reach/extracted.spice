* ----------------------------------------------------------------------------
* extracted.spice    the same core, flat, as extraction names it
* ----------------------------------------------------------------------------

.subckt allband_core IN OUT VDD VSS
X0 OUT xamp_g VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X1 BIAS xamp_g VSS sky130_fd_pr__res_high_po_0p35 l=50
C0 xamp_g VSS 2.1f
.ends
