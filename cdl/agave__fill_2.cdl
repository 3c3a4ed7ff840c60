* agave__fill_2 written by agave cdl from cells/fill_2.toml
.SUBCKT agave__fill_2 VGND VPWR
*.PININFO VGND:I VPWR:I
.ENDS agave__fill_2
