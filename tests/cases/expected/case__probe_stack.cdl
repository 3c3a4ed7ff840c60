* case__probe_stack written by agave cdl from tests/cases/probe_stack.toml
.SUBCKT case__probe_stack A B VGND VNB VPB VPWR Y
*.PININFO A:I B:I VGND:I VNB:I VPB:I VPWR:I Y:O
XMNA n1 A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 m=1 w=0.600 l=0.500
XMNB Y B n1 VNB sky130_fd_pr__nfet_g5v0d10v5 m=1 w=0.600 l=0.500
XMPA Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 m=1 w=1.500 l=0.500
XMPB Y B VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 m=1 w=1.500 l=0.500
.ENDS case__probe_stack
