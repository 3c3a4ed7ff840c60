* agave__tap_1 written by agave cdl from cells/tap_1.toml
.SUBCKT agave__tap_1 VGND VPWR
*.PININFO VGND:I VPWR:I
.ENDS agave__tap_1
