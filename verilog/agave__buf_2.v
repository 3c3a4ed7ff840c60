// agave__buf_2 written by agave verilog from build/lib/agave__tt_025C_3v30.lib
`timescale 1ns / 1ps

`celldefine
module agave__buf_2 (X, A);
    output X;
    input A;

    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;

    assign X = A;

    // Each delay is the entry nearest a 0.6 ns input slew and four times the switching input's capacitance.
    specify
        (A => X) = (0.409495, 0.431482);  // at 0.7 ns, 0.02 pF
    endspecify
endmodule
`endcelldefine
