# aoi21_1 without its columns, pin tracks and pin stripes, which the search chooses,
# and with MPA2 in two fingers of the whole pmos band where the cell has three.
# `make expected` writes its .mag and LEF into tests/cases/expected, which the
# search tests compare byte for byte.
name = "case__search_aoi21"
kind = "logic"
sites = 13
nets = ["n1", "p1"]

[[pin]]
name = "A1"
direction = "input"

[[pin]]
name = "A2"
direction = "input"

[[pin]]
name = "B1"
direction = "input"

[[pin]]
name = "Y"
direction = "output"
function = "!((A1&A2)|B1)"

[[device]]
name = "MNA1"
model = "sky130_fd_pr__nfet_g5v0d10v5"
d = "Y"
g = "A1"
s = "n1"
b = "VNB"
w = 1.10
l = 0.50
nf = 2

[[device]]
name = "MNA2"
model = "sky130_fd_pr__nfet_g5v0d10v5"
d = "n1"
g = "A2"
s = "VGND"
b = "VNB"
w = 1.00
l = 0.50
nf = 2

[[device]]
name = "MNB1"
model = "sky130_fd_pr__nfet_g5v0d10v5"
d = "Y"
g = "B1"
s = "VGND"
b = "VNB"
w = 0.54
l = 0.50
nf = 1

[[device]]
name = "MPA1"
model = "sky130_fd_pr__pfet_g5v0d10v5"
d = "p1"
g = "A1"
s = "VPWR"
b = "VPB"
w = 3.60
l = 0.50
nf = 2

[[device]]
name = "MPA2"
model = "sky130_fd_pr__pfet_g5v0d10v5"
d = "p1"
g = "A2"
s = "VPWR"
b = "VPB"
w = 3.62
l = 0.50
nf = 2

[[device]]
name = "MPB1"
model = "sky130_fd_pr__pfet_g5v0d10v5"
d = "Y"
g = "B1"
s = "p1"
b = "VPB"
w = 2.40
l = 0.50
nf = 2
