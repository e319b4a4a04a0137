// Wake controller reset test
`timescale 1ns / 1ps

module tb_reset;

    localparam real PERIOD = 10.0;

    logic       clk = 1'b0;
    logic       clock_on = 1'b1;
    logic       rst_n = 1'bx;
    logic       d = 1'bx;
    logic [4:0] trim;
    logic       half, short, calsel, cal_done, cal_fail, wake;

    int  unknown_outputs = 0;
    int  samples = 0;
    bit  armed = 0;
    bit  scramble = 1;
    int  seed = 11;

    wake_ctrl dut (
        .clk(clk), .rst_n(rst_n), .d(d), .trim(trim), .half(half), .short(short),
        .calsel(calsel), .cal_done(cal_done), .cal_fail(cal_fail), .wake(wake)
    );

    always #(PERIOD / 2) clk = clock_on ? ~clk : 1'b0;

    // Drive d unknown, low and high in turn, off the clock edges
    initial begin
        forever begin
            #3.3;
            if (scramble)
                case ($urandom(seed) % 3)
                    0: d = 1'bx;
                    1: d = 1'b0;
                    default: d = 1'b1;
                endcase
            seed++;
        end
    end

    // Give known decisions after each edge once d is released
    always @(posedge clk)
        if (!scramble)
            d <= #1.5 ($urandom(seed) % 4 != 0);

    // Look at the outputs between edges and whenever one moves
    task automatic sample(input string where);
        samples++;
        if ((^{trim, half, short, calsel, cal_done, cal_fail, wake}) === 1'bx) begin
            unknown_outputs++;
            if (unknown_outputs <= 10)
                $display("unknown output %s at %0t: trim %b half %b short %b calsel %b done %b fail %b wake %b",
                         where, $realtime, trim, half, short, calsel, cal_done, cal_fail, wake);
        end
    endtask

    always @(negedge clk)
        if (armed)
            sample("between edges");

    always @(trim or half or short or calsel or cal_done or cal_fail or wake)
        if (armed)
            #0.01 sample("on a change");

    // Assert reset, scramble d through it, and release it just after an edge
    task automatic reset_pulse(input int cycles);
        scramble = 1;
        rst_n = 1'b0;
        #1 armed = 1;
        repeat (cycles) @(posedge clk);
        #0.5 rst_n = 1'b1;
        repeat (6) @(posedge clk);
        #0.2 scramble = 0;
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);

        // Power up with reset unknown, then low with the clock running
        $display("reset from power-up");
        #2.7 reset_pulse(4);
        repeat (80) @(posedge clk);

        // Reset in the middle of a search
        $display("reset during calibration");
        reset_pulse(3);
        repeat (25) @(posedge clk);
        #2.2 reset_pulse(2);
        repeat (80) @(posedge clk);

        // Reset while listening, with WAKE high
        $display("reset while listening");
        repeat (40) @(posedge clk);
        #4.1 reset_pulse(3);
        repeat (80) @(posedge clk);

        // Reset shorter than a cycle
        $display("short reset pulse");
        #3.6 scramble = 1;
        rst_n = 1'b0;
        #2 rst_n = 1'b1;
        repeat (6) @(posedge clk);
        #0.2 scramble = 0;
        repeat (80) @(posedge clk);

        // Reset with the clock stopped, then start it again
        $display("reset with the clock stopped");
        #1 clock_on = 1'b0;
        #20 scramble = 1;
        rst_n = 1'b0;
        #40;
        sample("with the clock stopped");
        #1.5 clock_on = 1'b1;
        repeat (3) @(posedge clk);
        #0.5 rst_n = 1'b1;
        repeat (6) @(posedge clk);
        #0.2 scramble = 0;
        repeat (80) @(posedge clk);

        $display("%0d samples of the outputs", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    // Stop a hung test
    initial begin
        #1ms;
        $display("FAIL: the reset test did not finish");
        $fatal(1);
    end

endmodule
