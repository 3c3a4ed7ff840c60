// agave__tiehilo_1 written by agave verilog from build/lib/agave__tt_025C_3v30.lib
`timescale 1ns / 1ps

`celldefine
module agave__tiehilo_1 (HI, LO);
    output HI;
    output LO;

    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;

    assign HI = 1'b1;
    assign LO = 1'b0;
endmodule
`endcelldefine
