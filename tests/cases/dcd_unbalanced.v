// The distortion bench's path with the unbalanced driver case, instance for
// instance, for OpenSTA in make agreement.
module dcd_unbalanced (
    input  wire clock,
    input  wire pwm_d,
    input  wire pwm_n_d,
    output wire pwm,
    output wire pwm_n
);

    wire clock_leaf;
    wire pwm_q;
    wire pwm_n_q;
    wire [6:1] sink_q;

    agave__clkbuf_4 clock_buffer (.A(clock), .X(clock_leaf));
    agave__dfxtp_1 sink1 (.CLK(clock_leaf), .D(1'b0), .Q(sink_q[1]));
    agave__dfxtp_1 sink2 (.CLK(clock_leaf), .D(1'b0), .Q(sink_q[2]));
    agave__dfxtp_1 sink3 (.CLK(clock_leaf), .D(1'b0), .Q(sink_q[3]));
    agave__dfxtp_1 sink4 (.CLK(clock_leaf), .D(1'b0), .Q(sink_q[4]));
    agave__dfxtp_1 sink5 (.CLK(clock_leaf), .D(1'b0), .Q(sink_q[5]));
    agave__dfxtp_1 sink6 (.CLK(clock_leaf), .D(1'b0), .Q(sink_q[6]));

    agave__dfxtp_1 pwm_register (.CLK(clock_leaf), .D(pwm_d), .Q(pwm_q));
    case__driver_unbalanced pwm_driver (.A(pwm_q), .X(pwm));

    agave__dfxtp_1 pwm_n_register (.CLK(clock_leaf), .D(pwm_n_d), .Q(pwm_n_q));
    case__driver_unbalanced pwm_n_driver (.A(pwm_n_q), .X(pwm_n));

endmodule
