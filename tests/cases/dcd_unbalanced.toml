# The distortion bench's path with a deliberately unbalanced output driver,
# for the comparison of OpenSTA with the bench in make agreement. It is no
# part of the library's sign-off.
include = "signoff/agave.limits.toml"
name = "dcd_unbalanced"

[library]
cells = ["agave__clkbuf_4", "agave__dfxtp_1", "agave__tap_1", "case__driver_unbalanced"]
layout = "build/mag/{cell}.mag"
schematic = "cdl/{cell}.cdl"
lef = ["lef/{cell}.lef", "lef/agave_site.lef"]
tap = "agave__tap_1"

[[cell]]
name = "case__driver_unbalanced"
layout = "build/agreement/mag/case__driver_unbalanced.mag"
schematic = "build/agreement/cdl/case__driver_unbalanced.cdl"
lef = ["build/agreement/lef/case__driver_unbalanced.lef", "lef/agave_site.lef"]

[[bench]]
name = "dcd_unbalanced"
deck = "build/agreement/dcd_unbalanced.sp"
