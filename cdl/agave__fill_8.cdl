* agave__fill_8 written by agave cdl from cells/fill_8.toml
.SUBCKT agave__fill_8 VGND VPWR
*.PININFO VGND:I VPWR:I
.ENDS agave__fill_8
