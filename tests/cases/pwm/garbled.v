module garbled (clk,
    a,
    q);
 input clk;
 input a;
 output q;

 wire \stage[0] ;

 agave__inv_2 _1_ (.A(a),
    .Y(\sta agave__dfxtp_1 _2_ (.CLK(clk),
    .D(\stage[0] ),
    .Q(q));
endmodule
