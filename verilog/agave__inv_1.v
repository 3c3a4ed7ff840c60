// agave__inv_1 written by agave verilog from build/lib/agave__tt_025C_3v30.lib
`timescale 1ns / 1ps

`celldefine
module agave__inv_1 (Y, A);
    output Y;
    input A;

    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;

    assign Y = ~A;

    // Each delay is the entry nearest a 0.6 ns input slew and four times the switching input's capacitance.
    specify
        (A => Y) = (0.379727, 0.44579);  // at 0.7 ns, 0.02 pF
    endspecify
endmodule
`endcelldefine
