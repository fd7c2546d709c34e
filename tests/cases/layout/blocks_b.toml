# ----------------------------------------------------------------------------
# blocks_b.toml    checks of the CG and combiner block layouts
# ----------------------------------------------------------------------------

kind = "analog"
kit  = "sky130"

[library]
cells     = ["allband_cg", "allband_comb"]
layout    = "build/gds/{cell}.gds"
schematic = "circuit/{cell}.spice"
