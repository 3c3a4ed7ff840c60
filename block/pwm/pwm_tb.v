`timescale 1ns / 1ps

module pwm_tb;

    // pwm_clock_period_ns of block/pwm/limits.sdc
    parameter real CLOCK_PERIOD_NS = 20.0;

    // The whole run takes 2309 clocks, and a run still going at the bound fails.
    parameter integer CLOCK_LIMIT = 4096;

    localparam integer PERIOD = 256;
    localparam integer RESET_CLOCKS = 4;
    localparam integer CHANGE_AT = 128;

    // The next duty is set in the clock in which the counter holds 255, so
    // that the duty checks do not depend on the duty register holding its
    // value through a period. The change checks judge that.
    localparam integer BEFORE_WRAP = PERIOD - 2;

    reg        clk = 1'b0;
    reg        rst = 1'b1;
    reg  [7:0] duty = 8'd0;
    wire       pwm;
    wire       pwm_n;

    integer clocks = 0;
    integer failures = 0;
    integer samples = 0;
    integer complements = 0;
    integer period = 0;
    integer high;
    integer first_high;
    integer second_high;
    integer third_high;

    agave_pwm dut (
        .clk  (clk),
        .rst  (rst),
        .duty (duty),
        .pwm  (pwm),
        .pwm_n(pwm_n)
    );

    always #(CLOCK_PERIOD_NS / 2.0) clk = ~clk;

    task conclude;
        begin
            if (failures == 0) begin
                $display("PASS");
                $finish(0);
            end else begin
                $display("FAIL %0d", failures);
                $fatal(1);
            end
        end
    endtask

    task verdict(input passed);
        begin
            if (!passed)
                failures = failures + 1;
            $write("%s ", passed ? "pass" : "fail");
        end
    endtask

    // clock bound
    always @(posedge clk) begin
        clocks = clocks + 1;
        if (clocks > CLOCK_LIMIT) begin
            verdict(0);
            $display("bound: the run did not end within %0d clocks", CLOCK_LIMIT);
            conclude;
        end
    end

    // Inputs change a quarter period after the rising edge, and the outputs
    // are sampled at three quarters, away from both clock edges.
    task next_clock;
        begin
            @(posedge clk);
            #(CLOCK_PERIOD_NS / 4.0);
        end
    endtask

    task sample;
        begin
            #(CLOCK_PERIOD_NS / 2.0);
            samples = samples + 1;
            if (pwm === 1'b1 && pwm_n === 1'b0 || pwm === 1'b0 && pwm_n === 1'b1)
                complements = complements + 1;
            if (pwm === 1'b1)
                high = high + 1;
        end
    endtask

    // One whole period from the clock after the wrap. The duty input becomes
    // next_duty at clock change_at of the period, or stays when that is -1.
    task run_period(input integer change_at, input [7:0] next_duty);
        integer c;
        begin
            high = 0;
            for (c = 0; c < PERIOD; c = c + 1) begin
                next_clock;
                if (c == change_at)
                    duty = next_duty;
                sample;
            end
            period = period + 1;
        end
    endtask

    task check_duty(input [7:0] expected, input [7:0] next_duty);
        begin
            run_period(BEFORE_WRAP, next_duty);
            verdict(high == expected);
            $display("duty %0d: period %0d has %0d of %0d clocks high, expected %0d",
                     expected, period - 1, high, PERIOD, expected);
        end
    endtask

    task check_change(input [7:0] old_duty, input [7:0] new_duty, input integer old_high,
                      input integer new_high, input integer old_period);
        begin
            verdict(old_high == old_duty && new_high == new_duty);
            $display("change %0d to %0d: period %0d changed at clock %0d has %0d clocks high and period %0d has %0d, expected %0d and %0d",
                     old_duty, new_duty, old_period, CHANGE_AT, old_high, old_period + 1, new_high,
                     old_duty, new_duty);
        end
    endtask

    initial begin
        // synchronous reset
        repeat (RESET_CLOCKS) next_clock;
        #(CLOCK_PERIOD_NS / 2.0);
        verdict(pwm === 1'b0 && pwm_n === 1'b1);
        $display("reset: pwm %b and pwm_n %b after %0d clocks of reset, expected 0 and 1",
                 pwm, pwm_n, RESET_CLOCKS);
        next_clock;
        rst = 1'b0;

        // the period after reset, at the duty register's reset value
        run_period(BEFORE_WRAP, 8'd1);

        check_duty(8'd1, 8'd127);
        check_duty(8'd127, 8'd254);
        check_duty(8'd254, 8'd255);
        check_duty(8'd255, 8'd0);
        check_duty(8'd0, 8'd127);

        // a rising and a falling change of duty in the middle of a period
        run_period(CHANGE_AT, 8'd254);
        first_high = high;
        run_period(CHANGE_AT, 8'd1);
        second_high = high;
        run_period(-1, 8'd0);
        third_high = high;
        check_change(8'd127, 8'd254, first_high, second_high, period - 3);
        check_change(8'd254, 8'd1, second_high, third_high, period - 2);

        verdict(complements == samples && samples == PERIOD * period);
        $display("complement: pwm and pwm_n known and complementary at %0d of %0d samples",
                 complements, samples);

        conclude;
    end

endmodule
