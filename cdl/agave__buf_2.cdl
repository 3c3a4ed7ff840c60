* agave__buf_2 written by agave cdl from cells/buf_2.toml
.SUBCKT agave__buf_2 A VGND VNB VPB VPWR X
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I X:O
XMN0 mid A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 m=1 w=0.420 l=0.500
XMP0 mid A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 m=1 w=1.570 l=0.500
XMN1 X mid VGND VNB sky130_fd_pr__nfet_g5v0d10v5 m=2 w=0.420 l=0.500
XMP1 X mid VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 m=2 w=1.570 l=0.500
.ENDS agave__buf_2
