# An inverter folded into two fingers in each row, whose CDL the writer tests
# compare with tests/cases/expected/case__inv_fingers.cdl.
name = "case__inv_fingers"
kind = "logic"
sites = 5

[[pin]]
name = "A"
direction = "input"
track = 1
top = 1.90

[[pin]]
name = "Y"
direction = "output"
track = 2
function = "!A"

[[device]]
name = "MN0"
model = "sky130_fd_pr__nfet_g5v0d10v5"
d = "Y"
g = "A"
s = "VGND"
b = "VNB"
w = 1.00
l = 0.50
nf = 2

[[device]]
name = "MP0"
model = "sky130_fd_pr__pfet_g5v0d10v5"
d = "Y"
g = "A"
s = "VPWR"
b = "VPB"
w = 2.60
l = 0.50
nf = 2

[[column]]
gate = "A"
nmos = { device = "MN0", left = "VGND", right = "Y" }
pmos = { device = "MP0", left = "VPWR", right = "Y" }

[[column]]
gate = "A"
nmos = { device = "MN0", left = "Y", right = "VGND" }
pmos = { device = "MP0", left = "Y", right = "VPWR" }
