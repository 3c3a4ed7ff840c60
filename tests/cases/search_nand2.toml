# nand2_1 without its columns, pin tracks and pin stripes, which the search chooses.
# `make expected` writes its .mag and LEF into tests/cases/expected, which the
# search tests compare byte for byte.
name = "case__search_nand2"
kind = "logic"
sites = 5
nets = ["n1"]

[[pin]]
name = "A"
direction = "input"

[[pin]]
name = "B"
direction = "input"

[[pin]]
name = "Y"
direction = "output"
function = "!(A&B)"

[[device]]
name = "MNA"
model = "sky130_fd_pr__nfet_g5v0d10v5"
d = "n1"
g = "A"
s = "VGND"
b = "VNB"
w = 0.61
l = 0.50
nf = 1

[[device]]
name = "MNB"
model = "sky130_fd_pr__nfet_g5v0d10v5"
d = "Y"
g = "B"
s = "n1"
b = "VNB"
w = 0.61
l = 0.50
nf = 1

[[device]]
name = "MPA"
model = "sky130_fd_pr__pfet_g5v0d10v5"
d = "Y"
g = "A"
s = "VPWR"
b = "VPB"
w = 1.80
l = 0.50
nf = 1

[[device]]
name = "MPB"
model = "sky130_fd_pr__pfet_g5v0d10v5"
d = "Y"
g = "B"
s = "VPWR"
b = "VPB"
w = 1.30
l = 0.50
nf = 1
