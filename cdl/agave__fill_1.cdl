* agave__fill_1 written by agave cdl from cells/fill_1.toml
.SUBCKT agave__fill_1 VGND VPWR
*.PININFO VGND:I VPWR:I
.ENDS agave__fill_1
