* ----------------------------------------------------------------------------
* allband_wires.spice    estimated wire loads and MIM bottom plates
* ----------------------------------------------------------------------------
* The schematic view's estimate of what extraction gives. It is listed with
* allband_core's schematic files, so a schematic run defines it before the
* benches' empty stand-in, and ngspice keeps the first definition. An
* extracted run gets only the stand-in. The MIM model leaves out the metal-3
* bottom plate, 12.4 aF/um2 and 41 aF/um of perimeter to substrate, scaled
* here with the kit's MIM capacitance corner.

.subckt allband_wires RFIN A X C B P OUT VG1 VCAS VB5 VBN S1R S1D G3 G4 G5 G5B S2N D1 D1RA D1R VDD VSS

* ----------------------------------------------------------------------------
* MIM bottom plates
* ----------------------------------------------------------------------------
* C_IN, 228 x 228 um: 51984 um2 and 912 um of edge
cplatein  RFIN  VSS  {(51984*12.4e-18 + 912*41e-18) * sw_cap_mim_ca / 2e-15}
* C_OUT, 212 x 212 um: 44944 um2 and 848 um of edge
cplateout OUT   VSS  {(44944*12.4e-18 + 848*41e-18) * sw_cap_mim_ca / 2e-15}

* Plates of the blocks' own MIM capacitors, on the nets that their bottom
* plates face.
cplateg1  C     VSS  25f
cplatea3  G3    VSS  39f
cplatea4  G4    VSS  39f
cplateg5a G5    VSS  10f
cplateg5b G5B   VSS  10f

* ----------------------------------------------------------------------------
* Isolated p-well areas
* ----------------------------------------------------------------------------
* The area part that Magic extracts, from circuit/allband_wells.spice. The
* rest of each junction is in allband_wells, in every run.
xareas    A     D1    OUT   S2N   S1R   D1RA  D1R   VDD   allband_well_areas

* ----------------------------------------------------------------------------
* Routing estimates
* ----------------------------------------------------------------------------
cwirea    A     VSS  30f
cwirex    X     VSS  15f
cwirec    C     VSS  20f
cwireb    B     VSS  15f
cwirep    P     VSS  10f
cwires1d  S1D   VSS  5f     $ n1, S1's drain and R1b's foot
cwireout  OUT   VSS  20f
cwirevg1  VG1   VSS  5f
cwirevcas VCAS  VSS  5f
cwirevb5  VB5   VSS  5f
cwirevbn  VBN   VSS  5f
cwires1r  S1R   VSS  90f    $ M1R's source, 0.5 mm from the CG stage to the bias block

.ends allband_wires
