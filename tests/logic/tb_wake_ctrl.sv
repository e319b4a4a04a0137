// Wake controller testbench
`timescale 1ns / 1ps

module tb_wake_ctrl;

    localparam real PERIOD = 10.0;
    localparam real SETTLE = 50.0;
    localparam real PATH_DELAY = 1.0;
    localparam real COMPARE_DELAY = 1.5;

    // Comparator modes
    localparam int MODEL  = 0;
    localparam int STUCK0 = 1;
    localparam int STUCK1 = 2;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       d;
    logic [4:0] trim;
    logic       half, short, calsel, cal_done, cal_fail, wake;

    int  failures = 0;
    int  unknown_outputs = 0;
    int  checks = 0;
    bit  armed = 0;
    int  mode = MODEL;
    real offset_lsb = 0.0;
    bit  listen_d = 1'b0;
    int  edge_count = 0;
    int  flip_edges[$];
    real last_change = -1.0e9;

    wake_ctrl dut (
        .clk(clk), .rst_n(rst_n), .d(d), .trim(trim), .half(half), .short(short),
        .calsel(calsel), .cal_done(cal_done), .cal_fail(cal_fail), .wake(wake)
    );

    always #(PERIOD / 2) clk = ~clk;

    always @(posedge clk) edge_count++;

    // Note when the analog side last saw its controls move
    always @(trim or half or short or calsel) last_change = $realtime + PATH_DELAY;

    // Output offset-corrected by the trim, in LSB (one LSB is two DAC units)
    function automatic real residual(input real offset, input logic [4:0] code, input logic half_step);
        return offset + (2.0 * code - 31.0 - half_step) / 2.0;
    endfunction

    // Decide on every rising edge; an unsettled input gives the wrong answer
    always @(posedge clk) begin
        bit decision;
        bit correct;
        correct = residual(offset_lsb, trim, half) > 0.0;
        if (!calsel)
            decision = listen_d;
        else if ($realtime - last_change < SETTLE)
            decision = !correct;
        else
            decision = correct;
        foreach (flip_edges[index])
            if (flip_edges[index] == edge_count)
                decision = !decision;
        if (mode == STUCK0)
            decision = 1'b0;
        else if (mode == STUCK1)
            decision = 1'b1;
        d <= #(COMPARE_DELAY) decision;
    end

    // Flag any unknown output once reset has been applied
    always @(trim or half or short or calsel or cal_done or cal_fail or wake or posedge clk) begin
        if (armed && (^{trim, half, short, calsel, cal_done, cal_fail, wake}) === 1'bx) begin
            unknown_outputs++;
            if (unknown_outputs <= 10)
                $display("unknown output at %0t: trim %b half %b short %b calsel %b done %b fail %b wake %b",
                         $realtime, trim, half, short, calsel, cal_done, cal_fail, wake);
        end
    end

    // Hold the code and the calibration controls still while listening,
    // and WAKE low until calibration is done
    logic [4:0] done_trim;
    int         held_errors = 0;

    always @(posedge cal_done) done_trim = trim;

    always @(negedge clk) begin
        bit moving;
        moving = 0;
        if (armed && rst_n === 1'b1) begin
            if (cal_done === 1'b1 && (trim !== done_trim || short !== 1'b0 || calsel !== 1'b0 || half !== 1'b0))
                moving = 1;
            if (cal_done !== 1'b1 && wake !== 1'b0)
                moving = 1;
        end
        if (moving) begin
            held_errors++;
            if (held_errors <= 10)
                $display("FAIL at %0t: trim %b half %b short %b calsel %b done %b wake %b while %s", $realtime,
                         trim, half, short, calsel, cal_done, wake, cal_done ? "listening" : "calibrating");
        end
    end

    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL at %0t: %s", $realtime, what);
        end
    endtask

    // Reference search in the controller's order
    task automatic reference(input real offset, output logic [4:0] code, output bit fail);
        bit seen_one = 0;
        bit seen_zero = 0;
        bit decision;
        code = 5'b10000;
        for (int bit_index = 4; bit_index >= 0; bit_index--) begin
            decision = residual(offset, code, 1'b1) > 0.0;
            seen_one |= decision;
            seen_zero |= !decision;
            if (decision)
                code[bit_index] = 1'b0;
            if (bit_index > 0)
                code[bit_index - 1] = 1'b1;
        end
        fail = !(seen_one && seen_zero) && (code == 5'b00000 || code == 5'b11111);
    endtask

    task automatic check_reset_values(input string where);
        check(trim === 5'b10000 && half === 1'b0 && short === 1'b0 && calsel === 1'b0 &&
              cal_done === 1'b0 && cal_fail === 1'b0 && wake === 1'b0, {"reset values ", where});
    endtask

    // Release reset just after a clock edge and count edges up to CAL_DONE
    task automatic calibrate(output int cycles);
        rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #0.5 rst_n = 1'b1;
        cycles = 0;
        while (!cal_done && cycles < 80) begin
            @(posedge clk);
            #0.1 cycles++;
        end
    endtask

    task automatic listen(input bit value, input int decisions);
        repeat (decisions) begin
            @(posedge clk);
            #2 listen_d = value;
        end
    endtask

    int         cycles;
    int         first_cycles;
    int         worst_cycles;
    logic [4:0] expected_code;
    bit         expected_fail;
    real        worst_residual;
    real        offset;
    string      text;
    real        beyond[2] = '{17.2, -17.2};

    initial begin
        // Reset from time zero
        $timeformat(-9, 1, " ns", 0);
        d = 1'b0;
        rst_n = 1'b0;
        #1 armed = 1;
        check_reset_values("at start-up");

        // Count the calibration cycles
        $display("calibration count");
        offset_lsb = 0.3;
        calibrate(cycles);
        check(cycles == 49, $sformatf("calibration took %0d cycles, not 49", cycles));
        check(!short && !calsel && !half, "SHORT, CALSEL and HALF still high after calibration");
        first_cycles = cycles;

        // Sweep the offset finely over two LSB
        $display("offset sweep over +-2 LSB");
        worst_residual = 0.0;
        worst_cycles = 0;
        for (int step = -40; step <= 40; step++) begin
            offset = step * 0.05 + 0.013;
            offset_lsb = offset;
            calibrate(cycles);
            reference(offset, expected_code, expected_fail);
            check(trim == expected_code, $sformatf("offset %.3f LSB gave code %0d, reference %0d", offset, trim, expected_code));
            check(!cal_fail, $sformatf("CAL_FAIL at offset %.3f LSB", offset));
            if ($abs(residual(offset, trim, 1'b0)) > worst_residual)
                worst_residual = $abs(residual(offset, trim, 1'b0));
            if (cycles > worst_cycles)
                worst_cycles = cycles;
        end
        check(worst_residual <= 0.5, $sformatf("residual %.3f LSB over half an LSB", worst_residual));
        $display("worst residual %.3f LSB, longest calibration %0d cycles", worst_residual, worst_cycles);

        // Sweep the offset over the whole trim range and beyond
        $display("offset sweep over the full range");
        worst_residual = 0.0;
        for (int step = -36; step <= 36; step++) begin
            offset = step * 0.5 + 0.07;
            offset_lsb = offset;
            calibrate(cycles);
            reference(offset, expected_code, expected_fail);
            check(trim == expected_code, $sformatf("offset %.2f LSB gave code %0d, reference %0d", offset, trim, expected_code));
            check(cal_fail == expected_fail, $sformatf("offset %.2f LSB gave CAL_FAIL %b, reference %b", offset, cal_fail, expected_fail));
            if ($abs(offset) <= 15.0 && $abs(residual(offset, trim, 1'b0)) > worst_residual)
                worst_residual = $abs(residual(offset, trim, 1'b0));
        end
        check(worst_residual <= 0.5, $sformatf("residual %.3f LSB over half an LSB within the range", worst_residual));
        $display("worst residual within +-15 LSB %.3f LSB", worst_residual);

        // Outvote one wrong decision in each lower bit
        $display("majority vote on the lower bits");
        for (int step = -8; step <= 8; step++) begin
            offset = step * 0.25 + 0.04;
            offset_lsb = offset;
            flip_edges = {};
            flip_edges.push_back(edge_count + 3 + 34);
            flip_edges.push_back(edge_count + 3 + 45);
            calibrate(cycles);
            flip_edges = {};
            reference(offset, expected_code, expected_fail);
            check(trim == expected_code, $sformatf("one flipped vote at offset %.2f LSB gave code %0d, reference %0d",
                                                   offset, trim, expected_code));
        end

        // Keep CAL_FAIL low at an end of the range once one decision disagreed
        $display("outvoted decision beyond the range");
        foreach (beyond[index]) begin
            offset_lsb = beyond[index];
            flip_edges = {};
            flip_edges.push_back(edge_count + 3 + 45);
            calibrate(cycles);
            flip_edges = {};
            expected_code = beyond[index] > 0.0 ? 5'b00000 : 5'b11111;
            check(trim == expected_code && !cal_fail, $sformatf("offset %.1f LSB with one outvoted decision gave code %b, CAL_FAIL %b",
                                                               beyond[index], trim, cal_fail));
        end

        // Filter the listening decisions
        $display("wake filter");
        offset_lsb = 0.3;
        listen_d = 1'b0;
        calibrate(cycles);
        listen(1'b0, 20);
        listen(1'b1, 3);
        listen(1'b0, 20);
        check(!wake, "WAKE rose after three decisions");
        repeat (10) begin
            listen(1'b1, 3);
            listen(1'b0, 1);
        end
        listen(1'b0, 20);
        check(!wake, "WAKE rose on a glitch pattern of three ones and a zero");
        listen(1'b1, 4);
        @(posedge clk);
        #0.5 check(!wake, "WAKE rose before it read the fourth decision");
        @(posedge clk);
        #0.5 check(wake, "WAKE did not rise on the fourth decision");
        listen(1'b1, 10);
        listen(1'b0, 15);
        listen(1'b1, 1);
        listen(1'b0, 10);
        check(wake, "WAKE fell before sixteen decisions");
        listen(1'b0, 6);
        @(posedge clk);
        #0.5 check(wake, "WAKE fell before it read the sixteenth decision");
        @(posedge clk);
        #0.5 check(!wake, "WAKE did not fall on the sixteenth decision");

        // Stuck comparator at either level
        $display("stuck comparator");
        mode = STUCK0;
        calibrate(cycles);
        check(cal_done && cal_fail && trim == 5'b11111, $sformatf("d held at 0 gave code %b, CAL_FAIL %b", trim, cal_fail));
        mode = STUCK1;
        calibrate(cycles);
        check(cal_done && cal_fail && trim == 5'b00000, $sformatf("d held at 1 gave code %b, CAL_FAIL %b", trim, cal_fail));
        repeat (20) @(posedge clk);
        check(!wake, "WAKE rose after a failed calibration");
        mode = MODEL;

        // Reset in the middle of a search and while awake
        $display("asynchronous reset");
        offset_lsb = 2.3;
        calibrate(cycles);
        rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #0.5 rst_n = 1'b1;
        repeat (20) @(posedge clk);
        #3 rst_n = 1'b0;
        #1 check_reset_values("in the middle of a search");
        calibrate(cycles);
        check(cycles == 49, $sformatf("calibration after a reset took %0d cycles", cycles));
        reference(offset_lsb, expected_code, expected_fail);
        check(trim == expected_code && !cal_fail, $sformatf("calibration after a reset gave code %0d, reference %0d",
                                                           trim, expected_code));
        listen_d = 1'b1;
        repeat (10) @(posedge clk);
        check(wake, "WAKE did not rise before the reset test");
        #3 rst_n = 1'b0;
        #1 check_reset_values("while awake");
        repeat (5) @(posedge clk);
        check_reset_values("held in reset");
        calibrate(cycles);
        check(cycles == 49 && trim == expected_code, $sformatf("calibration after a reset while awake took %0d cycles to code %0d",
                                                              cycles, trim));
        listen_d = 1'b0;
        repeat (20) @(posedge clk);
        check(!wake, "WAKE high on an idle line after a reset while awake");

        // Count unknown outputs and moving controls as failures too
        $display("%0d checks run, %0d unknown outputs, %0d cycles with moving controls", checks, unknown_outputs,
                 held_errors);
        failures += unknown_outputs + held_errors;
        $display("cal_cycles = %0d", first_cycles);
        $display("failures = %0d", failures);
        $finish;
    end

    // Stop a hung bench
    initial begin
        #5ms;
        $display("FAIL: the bench did not finish");
        $fatal(1);
    end

endmodule
