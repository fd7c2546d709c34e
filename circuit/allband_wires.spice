* ----------------------------------------------------------------------------
* allband_wires.spice    estimated wire loads and MIM bottom plates
* ----------------------------------------------------------------------------
* Dropped once the core is drawn and extracted. The MIM model leaves out the
* metal-3 bottom plate, 12.4 aF/um2 and 41 aF/um of perimeter to substrate,
* scaled here with the kit's MIM capacitance corner.

.subckt allband_wires RFIN A X C B P OUT VG1 VCAS VB5 VBN VSS

* ----------------------------------------------------------------------------
* MIM bottom plates
* ----------------------------------------------------------------------------
* C_IN, 200 x 200 um: 40000 um2 and 800 um of edge
cplatein  RFIN  VSS  {(40000*12.4e-18 + 800*41e-18) * sw_cap_mim_ca / 2e-15}
* C_OUT, 100 x 100 um: 10000 um2 and 400 um of edge
cplateout OUT   VSS  {(10000*12.4e-18 + 400*41e-18) * sw_cap_mim_ca / 2e-15}

* ----------------------------------------------------------------------------
* Routing estimates
* ----------------------------------------------------------------------------
cwirea    A     VSS  30f
cwirex    X     VSS  15f
cwirec    C     VSS  20f
cwireb    B     VSS  15f
cwirep    P     VSS  10f
cwireout  OUT   VSS  20f
cwirevg1  VG1   VSS  5f
cwirevcas VCAS  VSS  5f
cwirevb5  VB5   VSS  5f
cwirevbn  VBN   VSS  5f

.ends allband_wires
