// agave__dfxtp_1 written by agave verilog from build/lib/agave__tt_025C_3v30.lib
`timescale 1ns / 1ps

`celldefine
module agave__dfxtp_1 (Q, CLK, D);
    output Q;
    input CLK;
    input D;

    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;

    reg IQ;
    reg notifier;

    always @(posedge CLK)
        IQ <= D;

    // A violated timing check toggles the notifier and the state becomes
    // unknown. The #0 puts this after a clock edge of the same instant.
    always @(notifier)
        #0 IQ <= 1'bx;

    assign Q = IQ;

    // The delay is the entry nearest a 0.6 ns clock slew and four times the capacitance of D,
    // and each check the entry nearest a 0.6 ns slew of CLK and of D.
    specify
        (posedge CLK => (Q +: D)) = (0.933489, 0.917449);  // at 0.7 ns, 0.035 pF
        $setup(D, posedge CLK, 0.0761719, notifier);  // the larger of D rising and falling, at CLK 0.4 ns, D 0.4 ns
        $hold(posedge CLK, D, 0.126709, notifier);  // the larger of D rising and falling, at CLK 0.4 ns, D 0.4 ns
        $width(posedge CLK, 0.413818, 0, notifier);  // at CLK 0.4 ns
        $width(negedge CLK, 0.453369, 0, notifier);  // at CLK 0.4 ns
    endspecify
endmodule
`endcelldefine
