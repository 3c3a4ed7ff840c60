* agave__aoi21_1 written by agave cdl from cells/aoi21_1.toml
.SUBCKT agave__aoi21_1 A1 A2 B1 VGND VNB VPB VPWR Y
*.PININFO A1:I A2:I B1:I VGND:I VNB:I VPB:I VPWR:I Y:O
XMNA1 Y A1 n1 VNB sky130_fd_pr__nfet_g5v0d10v5 m=2 w=0.550 l=0.500
XMNA2 n1 A2 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 m=2 w=0.500 l=0.500
XMNB1 Y B1 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 m=1 w=0.540 l=0.500
XMPA1 p1 A1 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 m=2 w=1.800 l=0.500
XMPA2 p1 A2 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 m=3 w=1.270 l=0.500
XMPB1 Y B1 p1 VPB sky130_fd_pr__pfet_g5v0d10v5 m=2 w=1.200 l=0.500
.ENDS agave__aoi21_1
