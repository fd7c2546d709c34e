# ----------------------------------------------------------------------------
# devices.toml    extraction and checks of the drawn device test cells
# ----------------------------------------------------------------------------

kind = "analog"
kit  = "sky130"

[library]
cells = ["nfet_w8_l018", "nfet_w160_l015", "nfet_w2_l015", "nfet_dummies", "nfet_both_ends",
         "pfet_w120_l015", "pfet_w30_l05", "nfet_pocket", "nfet_pocket_both_ends", "nfet_moscap",
         "res_w035_l50", "res_w573_l93", "res_w573_l081", "mim_w50", "mim_w212", "diode_w069"]
layout    = "build/gds/{cell}.gds"
schematic = "tests/cases/layout/{cell}.spice"
