# clkbuf_4 with a narrow second-stage pmos, so the output rises slowly and
# its rise and fall arrivals differ by some hundreds of ps. It is deliberately
# unbalanced, for the OpenSTA agreement test, and is no library cell.
name = "case__driver_unbalanced"
kind = "logic"
sites = 10
met1_tracks = 1
nets = ["mid"]
probes = ["mid"]

[[pin]]
name = "A"
direction = "input"
track = 0
bottom = 1.30
top = 1.64

[[pin]]
name = "X"
direction = "output"
track = 7
function = "A"

[[device]]
name = "MN0"
model = "sky130_fd_pr__nfet_g5v0d10v5"
d = "mid"
g = "A"
s = "VGND"
b = "VNB"
w = 0.42
l = 0.50
nf = 1

[[device]]
name = "MP0"
model = "sky130_fd_pr__pfet_g5v0d10v5"
d = "mid"
g = "A"
s = "VPWR"
b = "VPB"
w = 1.57
l = 0.50
nf = 1

[[device]]
name = "MN1"
model = "sky130_fd_pr__nfet_g5v0d10v5"
d = "X"
g = "mid"
s = "VGND"
b = "VNB"
w = 1.68
l = 0.50
nf = 4

# In a schematic run at tt into 50 fF, made outside the project, half of
# clkbuf_4's width left the rise only 76 ps later than the fall, too little
# for the test. Each finger is therefore at the least width of 0.42 um, as
# wide as the nmos.
[[device]]
name = "MP1"
model = "sky130_fd_pr__pfet_g5v0d10v5"
d = "X"
g = "mid"
s = "VPWR"
b = "VPB"
w = 1.68
l = 0.50
nf = 4

[[column]]
gate = "A"
nmos = { device = "MN0", left = "mid", right = "VGND" }
pmos = { device = "MP0", left = "mid", right = "VPWR" }

[[column]]
gate = "mid"
nmos = { device = "MN1", left = "VGND", right = "X" }
pmos = { device = "MP1", left = "VPWR", right = "X" }

[[column]]
gate = "mid"
nmos = { device = "MN1", left = "X", right = "VGND" }
pmos = { device = "MP1", left = "X", right = "VPWR" }

[[column]]
gate = "mid"
nmos = { device = "MN1", left = "VGND", right = "X" }
pmos = { device = "MP1", left = "VPWR", right = "X" }

[[column]]
gate = "mid"
nmos = { device = "MN1", left = "X", right = "VGND" }
pmos = { device = "MP1", left = "X", right = "VPWR" }
