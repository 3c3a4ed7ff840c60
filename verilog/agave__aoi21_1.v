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
        (A1 => Y) = (0.464458, 0.530225);  // at 0.7 ns, 0.035 pF
        (A2 => Y) = (0.469534, 0.491324);  // at 0.7 ns, 0.035 pF
        (B1 => Y) = (0.410418, 0.43);  // at 0.7 ns, 0.02 pF
        if (~A1 & ~A2) (B1 => Y) = (0.345368, 0.417687);  // at 0.7 ns, 0.02 pF
        if (~A1 & A2) (B1 => Y) = (0.387426, 0.417269);  // at 0.7 ns, 0.02 pF
        if (A1 & ~A2) (B1 => Y) = (0.410418, 0.43);  // at 0.7 ns, 0.02 pF
    endspecify
endmodule
`endcelldefine
