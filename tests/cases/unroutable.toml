# An inverter with Y between the source contacts, across the gate from its drains.
# A and the contacts wall Y in on li1, and the met1 tracks it can reach are kept over the pins.
name = "case__unroutable"
kind = "logic"
sites = 3

[[pin]]
name = "A"
direction = "input"
track = 1

[[pin]]
name = "Y"
direction = "output"
track = 2
function = "!A"
top = 1.75

[[device]]
name = "MN0"
model = "sky130_fd_pr__nfet_g5v0d10v5"
d = "Y"
g = "A"
s = "VGND"
b = "VNB"
w = 0.55
l = 0.50
nf = 1

[[device]]
name = "MP0"
model = "sky130_fd_pr__pfet_g5v0d10v5"
d = "Y"
g = "A"
s = "VPWR"
b = "VPB"
w = 1.81
l = 0.50
nf = 1

[[column]]
gate = "A"
nmos = { device = "MN0", left = "Y", right = "VGND" }
pmos = { device = "MP0", left = "Y", right = "VPWR" }
