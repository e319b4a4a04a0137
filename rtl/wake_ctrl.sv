// Wake receiver controller
`timescale 1ns / 1ps

module wake_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       d,
    output logic [4:0] trim,
    output logic       half,
    output logic       short,
    output logic       calsel,
    output logic       cal_done,
    output logic       cal_fail,
    output logic       wake
);

    // Phases
    localparam logic [2:0] START    = 3'd0;
    localparam logic [2:0] SEARCH   = 3'd1;
    localparam logic [2:0] CHECK    = 3'd2;
    localparam logic [2:0] HANDOVER = 3'd3;
    localparam logic [2:0] LISTEN   = 3'd4;

    // Cycle counts within a trial, from the edge that applies its code.
    // The comparator decides at an edge and the controller reads that decision
    // one edge later. Three decisions are read at counts FIRST to FIRST + 2,
    // the last of them at the edge that applies the next code, so the first
    // decision follows six whole cycles of settling.
    localparam logic [3:0] FIRST     = 4'd6;
    localparam logic [3:0] VOTE_SPAN = 4'd2;

    logic [1:0] sync;
    logic       rst_sync_n;
    logic [2:0] phase;
    logic [2:0] bit_index;
    logic [3:0] count;
    logic [1:0] votes;
    logic [1:0] high_run;
    logic [3:0] low_run;

    logic [3:0] apply_count;
    logic       majority;
    logic       sample_now;
    logic       range_end;
    logic [4:0] trial_mask;
    logic [4:0] next_mask;
    logic [4:0] resolved;
    logic       search_enable;
    logic       search_clk;

    // Synchronize reset release
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            sync <= 2'b00;
        else
            sync <= {sync[0], 1'b1};
    end

    assign rst_sync_n = sync[1];

    // Stop the search registers' clock while listening
    // Only the wake filter runs then, and the clock pins of the search registers
    // would otherwise draw most of the listening current.
    assign search_enable = (phase != LISTEN);

`ifdef SYNTHESIS
    sky130_fd_sc_hd__dlclkp_1 search_gate (.CLK(clk), .GATE(search_enable), .GCLK(search_clk));
`else
    logic search_latch;

    always_latch begin
        if (!clk)
            search_latch = search_enable;
    end

    assign search_clk = clk & search_latch;
`endif

    // Decode the trial under test
    assign apply_count = FIRST + VOTE_SPAN;
    assign sample_now  = (count >= FIRST) && (count < apply_count);
    assign majority    = ({1'b0, votes} + {2'b00, d}) >= 3'd2;
    assign trial_mask  = 5'b00001 << bit_index;
    assign next_mask   = (bit_index == 3'd0) ? 5'b00000 : (5'b00001 << (bit_index - 3'd1));
    assign resolved    = (majority ? (trim & ~trial_mask) : trim) | next_mask;
    assign range_end   = (resolved == 5'b00000) || (resolved == 5'b11111);

    // Calibration search
    always_ff @(posedge search_clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            phase     <= START;
            bit_index <= 3'd4;
            count     <= 4'd0;
            votes     <= 2'd0;
            trim      <= 5'b10000;
            half      <= 1'b0;
            short     <= 1'b0;
            calsel    <= 1'b0;
            cal_done  <= 1'b0;
            cal_fail  <= 1'b0;
        end else begin
            case (phase)
                START: begin
                    short  <= 1'b1;
                    calsel <= 1'b1;
                    half   <= 1'b1;
                    count  <= 4'd0;
                    phase  <= SEARCH;
                end

                SEARCH: begin
                    if (sample_now)
                        votes <= votes + {1'b0, d};

                    if (count == apply_count) begin
                        trim  <= resolved;
                        votes <= 2'd0;
                        count <= 4'd0;
                        if (bit_index != 3'd0) begin
                            bit_index <= bit_index - 3'd1;
                        end else if (range_end) begin
                            // Read the residual's sign at an end code as the part will listen, with the half step off
                            half  <= 1'b0;
                            phase <= CHECK;
                        end else begin
                            short  <= 1'b0;
                            calsel <= 1'b0;
                            half   <= 1'b0;
                            phase  <= HANDOVER;
                        end
                    end else begin
                        count <= count + 4'd1;
                    end
                end

                CHECK: begin
                    if (sample_now)
                        votes <= votes + {1'b0, d};

                    // A residual still pointing out of the range needs a code beyond it
                    if (count == apply_count) begin
                        cal_fail <= (trim == 5'b00000) ? majority : !majority;
                        votes    <= 2'd0;
                        count    <= 4'd0;
                        short    <= 1'b0;
                        calsel   <= 1'b0;
                        phase    <= HANDOVER;
                    end else begin
                        count <= count + 4'd1;
                    end
                end

                HANDOVER: begin
                    // Give the path two cycles to leave calibration before listening
                    if (count == 4'd1) begin
                        cal_done <= 1'b1;
                        phase    <= LISTEN;
                    end
                    count <= count + 4'd1;
                end

                LISTEN: ;

                default: phase <= START;
            endcase
        end
    end

    // Wake filter
    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            high_run <= 2'd0;
            low_run  <= 4'd0;
            wake     <= 1'b0;
        end else if (phase == LISTEN) begin
            if (d) begin
                low_run <= 4'd0;
                if (high_run == 2'd3)
                    wake <= !cal_fail;
                else
                    high_run <= high_run + 2'd1;
            end else begin
                high_run <= 2'd0;
                if (low_run == 4'd15)
                    wake <= 1'b0;
                else
                    low_run <= low_run + 4'd1;
            end
        end
    end

endmodule
