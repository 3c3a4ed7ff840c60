* case__inv_fingers written by agave cdl from tests/cases/inv_fingers.toml
.SUBCKT case__inv_fingers A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
XMN0 Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 m=2 w=0.500 l=0.500
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 m=2 w=1.300 l=0.500
.ENDS case__inv_fingers
