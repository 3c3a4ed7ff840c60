// PWM core of the gate driver. The period is 256 clocks, and the duty value
// is taken at the counter's wrap, so that a period in progress keeps its
// duty. pwm is high for duty clocks of each period and pwm_n is its
// complement. Reset is synchronous, because dfxtp_1 has none.
//
// Cells that mapping does not reliably choose are instantiated by name on
// real logic and kept, so that the routed block uses every row cell. The
// output registers drive the output drivers directly and the drivers drive
// the ports, which is the path of the distortion bench.
module agave_pwm (
    input  wire       clk,
    input  wire       rst,
    input  wire [7:0] duty,
    output wire       pwm,
    output wire       pwm_n
);

    wire rst_buffered;
    wire tie_high;
    wire tie_low;
    wire below_duty_n;

    reg [7:0] count;
    reg [7:0] duty_held;
    reg       pwm_q;
    reg       pwm_n_q;

    // reset fanout buffer
    (* keep = 1, dont_touch = 1 *)
    agave__buf_2 reset_buffer (.A(rst), .X(rst_buffered));

    // reset values of the output registers
    (* keep = 1, dont_touch = 1 *)
    agave__tiehilo_1 reset_tie (.HI(tie_high), .LO(tie_low));

    always @(posedge clk) begin
        if (rst_buffered)
            count <= 8'd0;
        else
            count <= count + 8'd1;
    end

    always @(posedge clk) begin
        if (rst_buffered)
            duty_held <= 8'd0;
        else if (count == 8'hff)
            duty_held <= duty;
    end

    // pwm_n's compare, inverted
    (* keep = 1, dont_touch = 1 *)
    agave__inv_2 compare_inverter (.A(count < duty_held), .Y(below_duty_n));

    always @(posedge clk) begin
        if (rst_buffered) begin
            pwm_q   <= tie_low;
            pwm_n_q <= tie_high;
        end else begin
            pwm_q   <= count < duty_held;
            pwm_n_q <= below_duty_n;
        end
    end

    // output drivers
    (* keep = 1, dont_touch = 1 *)
    agave__clkbuf_4 pwm_driver (.A(pwm_q), .X(pwm));

    (* keep = 1, dont_touch = 1 *)
    agave__clkbuf_4 pwm_n_driver (.A(pwm_n_q), .X(pwm_n));

endmodule
