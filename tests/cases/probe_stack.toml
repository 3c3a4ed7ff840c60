# A series stack whose inner node is probed, so the node must get a contact.
name = "case__probe_stack"
kind = "logic"
sites = 5
nets = ["n1"]
probes = ["n1"]

[[pin]]
name = "A"
direction = "input"
track = 1
top = 1.90

[[pin]]
name = "B"
direction = "input"
track = 3
top = 1.90

[[pin]]
name = "Y"
direction = "output"
track = 2
function = "!(A&B)"

[[device]]
name = "MNA"
model = "sky130_fd_pr__nfet_g5v0d10v5"
d = "n1"
g = "A"
s = "VGND"
b = "VNB"
w = 0.60
l = 0.50
nf = 1

[[device]]
name = "MNB"
model = "sky130_fd_pr__nfet_g5v0d10v5"
d = "Y"
g = "B"
s = "n1"
b = "VNB"
w = 0.60
l = 0.50
nf = 1

[[device]]
name = "MPA"
model = "sky130_fd_pr__pfet_g5v0d10v5"
d = "Y"
g = "A"
s = "VPWR"
b = "VPB"
w = 1.50
l = 0.50
nf = 1

[[device]]
name = "MPB"
model = "sky130_fd_pr__pfet_g5v0d10v5"
d = "Y"
g = "B"
s = "VPWR"
b = "VPB"
w = 1.50
l = 0.50
nf = 1

[[column]]
gate = "A"
nmos = { device = "MNA", left = "VGND", right = "n1" }
pmos = { device = "MPA", left = "VPWR", right = "Y" }

[[column]]
gate = "B"
nmos = { device = "MNB", left = "n1", right = "Y" }
pmos = { device = "MPB", left = "Y", right = "VPWR" }
