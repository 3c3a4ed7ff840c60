# A two-stage buffer with a probed inner net. `make expected` writes its views
# into tests/cases/expected, which the writer tests compare byte for byte.
name = "case__probe_buf"
kind = "logic"
sites = 6
nets = ["mid"]
probes = ["mid"]

[[pin]]
name = "A"
direction = "input"
track = 1
top = 1.90

[[pin]]
name = "X"
direction = "output"
track = 5
function = "A"

[[device]]
name = "MN0"
model = "sky130_fd_pr__nfet_g5v0d10v5"
d = "mid"
g = "A"
s = "VGND"
b = "VNB"
w = 0.55
l = 0.50
nf = 1

[[device]]
name = "MP0"
model = "sky130_fd_pr__pfet_g5v0d10v5"
d = "mid"
g = "A"
s = "VPWR"
b = "VPB"
w = 1.50
l = 0.50
nf = 1

[[device]]
name = "MN1"
model = "sky130_fd_pr__nfet_g5v0d10v5"
d = "X"
g = "mid"
s = "VGND"
b = "VNB"
w = 0.55
l = 0.50
nf = 1

[[device]]
name = "MP1"
model = "sky130_fd_pr__pfet_g5v0d10v5"
d = "X"
g = "mid"
s = "VPWR"
b = "VPB"
w = 1.50
l = 0.50
nf = 1

[[column]]
gate = "A"
nmos = { device = "MN0", left = "VGND", right = "mid" }
pmos = { device = "MP0", left = "VPWR", right = "mid" }

[[column]]
gate = "mid"
nmos = { device = "MN1", left = "VGND", right = "X" }
pmos = { device = "MP1", left = "VPWR", right = "X" }
