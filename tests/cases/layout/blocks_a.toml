# ----------------------------------------------------------------------------
# blocks_a.toml    checks of the drawn inverter and decoupling blocks
# ----------------------------------------------------------------------------

kind = "analog"
kit  = "sky130"

[library]
cells     = ["allband_inv", "allband_decap"]
layout    = "build/gds/{cell}.gds"
schematic = "circuit/{cell}.spice"
