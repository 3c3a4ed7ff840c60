* agave__tiehilo_1 written by agave cdl from cells/tiehilo_1.toml
.SUBCKT agave__tiehilo_1 VGND VNB VPB VPWR HI LO
*.PININFO VGND:I VNB:I VPB:I VPWR:I HI:O LO:O
XMN0 LO HI VGND VNB sky130_fd_pr__nfet_g5v0d10v5 m=1 w=0.420 l=0.500
XMP0 HI LO VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 m=1 w=0.420 l=0.500
.ENDS agave__tiehilo_1
