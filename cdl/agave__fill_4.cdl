* agave__fill_4 written by agave cdl from cells/fill_4.toml
.SUBCKT agave__fill_4 VGND VPWR
*.PININFO VGND:I VPWR:I
.ENDS agave__fill_4
