// Wake controller testbench
`timescale 1ns / 1ps

module tb_wake_ctrl;

    localparam real PERIOD = 10.0;
    localparam real SETTLE = 50.0;
    localparam real PATH_DELAY = 1.0;
    localparam real COMPARE_DELAY = 1.5;
    localparam int  CAL_CYCLES = 50;
    localparam int  END_CYCLES = 59;

    // Edges after the reset's start whose decisions are the middle vote of each trial: bits 4 to 0, then the
    // end check
    int vote_edges[6] = '{13, 22, 31, 40, 49, 58};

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
    // An end code fails when its residual, with the half step off, still points out of the range.
    task automatic reference(input real offset, output logic [4:0] code, output bit fail);
        bit decision;
        code = 5'b10000;
        for (int bit_index = 4; bit_index >= 0; bit_index--) begin
            decision = residual(offset, code, 1'b1) > 0.0;
            if (decision)
                code[bit_index] = 1'b0;
            if (bit_index > 0)
                code[bit_index - 1] = 1'b1;
        end
        fail = (code == 5'b00000 && residual(offset, code, 1'b0) > 0.0) ||
               (code == 5'b11111 && residual(offset, code, 1'b0) < 0.0);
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
    real        ends[6] = '{15.2, 15.8, 17.2, -15.2, -15.8, -17.2};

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
        check(cycles == CAL_CYCLES, $sformatf("calibration took %0d cycles, not %0d", cycles, CAL_CYCLES));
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
            check(cycles == ((trim == 5'b00000 || trim == 5'b11111) ? END_CYCLES : CAL_CYCLES),
                  $sformatf("offset %.2f LSB took %0d cycles to code %0d", offset, cycles, trim));
            if (!cal_fail && $abs(residual(offset, trim, 1'b0)) > worst_residual)
                worst_residual = $abs(residual(offset, trim, 1'b0));
        end
        check(worst_residual <= 0.5, $sformatf("residual %.3f LSB over half an LSB without CAL_FAIL", worst_residual));
        $display("worst residual without CAL_FAIL %.3f LSB", worst_residual);

        // Decide CAL_FAIL at the range ends on the end code's residual sign
        $display("range ends");
        foreach (ends[index]) begin
            offset_lsb = ends[index];
            calibrate(cycles);
            reference(ends[index], expected_code, expected_fail);
            check(trim == expected_code && cal_fail == expected_fail && cycles == END_CYCLES,
                  $sformatf("offset %.2f LSB gave code %0d, CAL_FAIL %b in %0d cycles, reference code %0d, CAL_FAIL %b",
                            ends[index], trim, cal_fail, cycles, expected_code, expected_fail));
            $display("offset %+.2f LSB: code %0d, residual %+.2f LSB, CAL_FAIL %b", ends[index], trim,
                     residual(ends[index], trim, 1'b0), cal_fail);
        end

        // Outvote one wrong decision in every bit
        // Each pass flips one decision a trial, from the one before the middle vote to the one after the last,
        // so each of the three votes is flipped in one pass and a flip outside the votes changes nothing.
        $display("majority vote on every bit");
        for (int shift = -1; shift <= 2; shift++) begin
            for (int step = -8; step <= 8; step++) begin
                offset = step * 0.25 + 0.04;
                offset_lsb = offset;
                flip_edges = {};
                foreach (vote_edges[index])
                    flip_edges.push_back(edge_count + vote_edges[index] + shift);
                calibrate(cycles);
                flip_edges = {};
                reference(offset, expected_code, expected_fail);
                check(trim == expected_code, $sformatf("one flipped vote a trial (shift %0d) at offset %.2f LSB gave code %0d, reference %0d",
                                                       shift, offset, trim, expected_code));
            end
        end

        // Outvote one wrong decision in the end check, at both ends and on both sides of each
        $display("outvoted decision at the range ends");
        foreach (ends[index]) begin
            offset_lsb = ends[index];
            flip_edges = {};
            flip_edges.push_back(edge_count + vote_edges[5]);
            calibrate(cycles);
            flip_edges = {};
            reference(ends[index], expected_code, expected_fail);
            check(trim == expected_code && cal_fail == expected_fail,
                  $sformatf("offset %.2f LSB with one outvoted check decision gave code %0d, CAL_FAIL %b",
                            ends[index], trim, cal_fail));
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
        check(cycles == CAL_CYCLES, $sformatf("calibration after a reset took %0d cycles", cycles));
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
        check(cycles == CAL_CYCLES && trim == expected_code, $sformatf("calibration after a reset while awake took %0d cycles to code %0d",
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
