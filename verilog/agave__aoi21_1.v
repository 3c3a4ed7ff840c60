// agave__aoi21_1 written by agave verilog from build/lib/agave__tt_025C_3v30.lib
`timescale 1ns / 1ps

`celldefine
module agave__aoi21_1 (Y, A1, A2, B1);
    output Y;
    input A1;
    input A2;
    input B1;

    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;

    assign Y = ~((A1 & A2) | B1);

    // Each delay is the entry nearest a 0.6 ns input slew and four times the switching input's capacitance.
    specify
        (A1 => Y) = (0.466043, 0.532431);  // at 0.7 ns, 0.035 pF
        (A2 => Y) = (0.473254, 0.489392);  // at 0.7 ns, 0.035 pF
        (B1 => Y) = (0.405412, 0.425704);  // at 0.7 ns, 0.02 pF
        if (~A1 & ~A2) (B1 => Y) = (0.342109, 0.413605);  // at 0.7 ns, 0.02 pF
        if (~A1 & A2) (B1 => Y) = (0.383594, 0.413133);  // at 0.7 ns, 0.02 pF
        if (A1 & ~A2) (B1 => Y) = (0.405412, 0.425704);  // at 0.7 ns, 0.02 pF
    endspecify
endmodule
`endcelldefine
