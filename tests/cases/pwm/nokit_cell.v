module nokit_cell (clk,
    a,
    q);
 input clk;
 input a;
 output q;

 wire \stage[0] ;
 wire [1:0] held;

 nokit__inv_1 _1_ (.A(a),
    .Y(\stage[0] ));
 agave__dfxtp_1 _2_ (.CLK(clk),
    .D(\stage[0] ),
    .Q(held[0]));
 agave__buf_2 _3_ (.A(held[0]),
    .X(q));
 assign held[1] = 1'b0;
endmodule
