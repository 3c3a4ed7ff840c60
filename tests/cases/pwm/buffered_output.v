module buffered_output (clk,
    d,
    pwm);
 input clk;
 input d;
 output pwm;

 wire pwm_q;
 wire net1;

 agave__dfxtp_1 \pwm_q$_DFF_P_  (.CLK(clk),
    .D(d),
    .Q(pwm_q));
 agave__clkbuf_4 pwm_driver (.A(pwm_q),
    .X(net1));
 agave__buf_2 output1 (.A(net1),
    .X(pwm));
endmodule
