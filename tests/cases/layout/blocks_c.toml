# ----------------------------------------------------------------------------
# blocks_c.toml    checks of the drawn bias generator block
# ----------------------------------------------------------------------------

kind = "analog"
kit  = "sky130"

[library]
cells     = ["allband_bias"]
layout    = "build/gds/{cell}.gds"
schematic = "tests/cases/layout/{cell}_slots.spice"
