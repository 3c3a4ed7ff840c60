module shared_register (clk,
    d,
    pwm,
    other);
 input clk;
 input d;
 output pwm;
 output other;

 wire pwm_q;

 agave__dfxtp_1 \pwm_q$_DFF_P_  (.CLK(clk),
    .D(d),
    .Q(pwm_q));
 agave__clkbuf_4 pwm_driver (.A(pwm_q),
    .X(pwm));
 agave__inv_1 _1_ (.A(pwm_q),
    .Y(other));
endmodule
