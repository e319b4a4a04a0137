// Wake controller listening activity
`timescale 1ns / 1ps

module tb_listen;

    localparam real PERIOD = 10.0;
    localparam int LISTEN_CYCLES = 400;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       d = 1'b0;
    logic [4:0] trim;
    logic       half, short, calsel, cal_done, cal_fail, wake;
    int         seed = 5;
    int         ones = 0;

    wake_ctrl dut (
        .clk(clk), .rst_n(rst_n), .d(d), .trim(trim), .half(half), .short(short),
        .calsel(calsel), .cal_done(cal_done), .cal_fail(cal_fail), .wake(wake)
    );

    always #(PERIOD / 2) clk = ~clk;

    // Compare the trimmed offset during calibration, and give an idle line
    // afterwards with one isolated high decision in twenty
    always @(posedge clk) begin
        if (calsel)
            d <= #1.5 (trim > 5'd12);
        else if ($urandom(seed) % 20 == 0) begin
            d <= #1.5 1'b1;
            ones++;
        end else
            d <= #1.5 1'b0;
        seed++;
    end

    initial begin
        repeat (3) @(posedge clk);
        #0.5 rst_n = 1'b1;
        wait (cal_done);
        repeat (4) @(posedge clk);

        // Record the listening window only
        #1 $dumpfile("listen.vcd");
        $dumpvars(0, dut);
        repeat (LISTEN_CYCLES) @(posedge clk);
        #1 $dumpflush;
        if (cal_fail || wake || !cal_done) begin
            $display("FAIL: not listening at the end of the window");
            $fatal(1);
        end
        $display("listening window of %0d cycles with %0d high decisions", LISTEN_CYCLES, ones);
        $display("listening activity written");
        $finish;
    end

    initial begin
        #100us;
        $display("FAIL: the listening run did not finish");
        $fatal(1);
    end

endmodule
