// ============================================================================
// yamrefpipe_ctrl.sv   code alignment, reference calibration and trim codes
// ============================================================================

`timescale 1ns/1ps

module yamrefpipe_ctrl (
    input  logic         clk,
    input  logic         rst_n,
    input  logic         pd,
    input  logic         cal_start,
    input  logic [18:0]  raw,
    input  logic         trim_load,
    input  logic [6:0]   trim1_in,
    input  logic [6:0]   trim2_in,
    output logic [9:0]   code,
    output logic         valid,
    output logic         cal_busy,
    output logic         trim_limit,
    output logic         cal1,
    output logic         cal2,
    output logic [1:0]   force1,
    output logic [1:0]   force2,
    output logic [2:0]   dither,
    output logic [126:0] trim1,
    output logic [126:0] trim2,
    output logic [6:0]   trim1_code,
    output logic [6:0]   trim2_code
);

    // ------------------------------------------------------------------------
    // Constants
    // ------------------------------------------------------------------------

    localparam int         LATENCY       = 6;
    localparam int         WINDOW_PAIRS  = 16;
    localparam int         GAP           = 10;
    localparam int         WINDOW_CLOCKS = 2 * WINDOW_PAIRS + GAP;
    localparam int         STAGE_WINDOWS = 64;
    localparam int         RELEASE_WAIT  = 20 + LATENCY;
    localparam int         LAST_ARRIVAL  = LATENCY + 2 * WINDOW_PAIRS - 1;
    localparam logic       B_PARITY      = (LATENCY + 1) % 2;
    localparam logic [6:0] LFSR_SEED     = 7'h5A;
    localparam logic [6:0] TRIM_RESET    = 7'd64;
    localparam logic [6:0] TRIM_MAX      = 7'd127;

    // ------------------------------------------------------------------------
    // State
    // ------------------------------------------------------------------------

    logic [7:0]        even;
    logic              pd_held;
    logic [9:0]        stage1_pipe;
    logic [8:0]        partial2, partial3, partial4, partial5;
    logic              running, stage_one;
    logic [5:0]        window, position;
    logic [4:0]        holdoff;
    logic [2:0]        fresh;
    logic [6:0]        lfsr;
    logic [9:0]        pair_a;
    logic signed [5:0] votes;

    // ------------------------------------------------------------------------
    // Raw decisions, upper plus lower bit of each stage
    // ------------------------------------------------------------------------

    logic [1:0] sum1, sum3, sum5, sum7, flash;
    logic [1:0] sum2, sum4, sum6, sum8;

    assign sum1  = {1'b0, raw[18]} + {1'b0, raw[17]};
    assign sum3  = {1'b0, raw[14]} + {1'b0, raw[13]};
    assign sum5  = {1'b0, raw[10]} + {1'b0, raw[9]};
    assign sum7  = {1'b0, raw[6]}  + {1'b0, raw[5]};
    assign flash = {1'b0, raw[2]}  + {1'b0, raw[1]} + {1'b0, raw[0]};

    assign sum2 = {1'b0, even[7]} + {1'b0, even[6]};
    assign sum4 = {1'b0, even[5]} + {1'b0, even[4]};
    assign sum6 = {1'b0, even[3]} + {1'b0, even[2]};
    assign sum8 = {1'b0, even[1]} + {1'b0, even[0]};

    // ------------------------------------------------------------------------
    // Even stages, captured at clk falling
    // ------------------------------------------------------------------------

    // force2 of the sample launched at the last rising edge is held through
    // the next period's first half, where stage 2 amplifies it.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            even   <= '0;
            force2 <= '0;
        end else begin
            if (!pd_held)
                even <= {raw[16:15], raw[12:11], raw[8:7], raw[4:3]};
            force2 <= cal2 ? {1'b1, position[0]} : 2'b00;
        end
    end

    // ------------------------------------------------------------------------
    // Alignment pipeline
    // ------------------------------------------------------------------------

    // stage1_pipe[1:0] holds the newest stage-1 sum, [9:8] the one added
    // into the code at the next edge.
    logic [9:0] full_code;

    assign full_code = {1'b0, partial5} + {stage1_pipe[9:8], 8'b0};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            stage1_pipe <= '0;
            partial2    <= '0;
            partial3    <= '0;
            partial4    <= '0;
            partial5    <= '0;
            code        <= '0;
        end else if (!pd) begin
            stage1_pipe <= {stage1_pipe[7:0], sum1};
            partial2    <= {sum2, 7'b0} + {1'b0, sum3, 6'b0};
            partial3    <= partial2 + {2'b0, sum4, 5'b0} + {3'b0, sum5, 4'b0};
            partial4    <= partial3 + {4'b0, sum6, 3'b0} + {5'b0, sum7, 2'b0};
            partial5    <= partial4 + {6'b0, sum8, 1'b0} + {7'b0, flash};
            code        <= full_code;
        end
    end

    // ------------------------------------------------------------------------
    // Calibration sequence
    // ------------------------------------------------------------------------

    logic        running_next, busy_next, stage_one_next, accept;
    logic [5:0]  window_next, position_next;

    always_comb begin
        running_next   = running;
        busy_next      = cal_busy;
        stage_one_next = stage_one;
        window_next    = window;
        position_next  = position;
        accept         = 1'b0;
        if (running) begin
            if (position == WINDOW_CLOCKS - 1) begin
                position_next = '0;
                if (window == STAGE_WINDOWS - 1) begin
                    window_next = '0;
                    if (stage_one) begin
                        running_next = 1'b0;
                        busy_next    = 1'b0;
                    end else begin
                        stage_one_next = 1'b1;
                    end
                end else begin
                    window_next = window + 6'd1;
                end
            end else begin
                position_next = position + 6'd1;
            end
        end else if (cal_busy) begin
            if (holdoff == '0) begin
                running_next  = 1'b1;
                position_next = '0;
            end
        end else if (cal_start) begin
            accept         = 1'b1;
            busy_next      = 1'b1;
            stage_one_next = 1'b0;
            window_next    = '0;
            if (holdoff == '0) begin
                running_next  = 1'b1;
                position_next = '0;
            end
        end
    end

    // ------------------------------------------------------------------------
    // Votes
    // ------------------------------------------------------------------------

    // Stage 2's partial code leaves out stage 1, which converts the signal.
    logic [9:0]        partial;
    logic              arriving, pair_b, last_pair;
    logic signed [1:0] vote;
    logic signed [5:0] total;

    assign partial   = stage_one_next ? full_code : {1'b0, partial5};
    assign arriving  = running_next && position_next >= LATENCY && position_next <= LAST_ARRIVAL;
    assign pair_b    = position_next[0] == B_PARITY;
    assign last_pair = position_next == LAST_ARRIVAL;
    assign vote      = pair_a > partial ? 2'sd1 : pair_a < partial ? -2'sd1 : 2'sd0;
    assign total     = votes + 6'(vote);

    // ------------------------------------------------------------------------
    // Trim step of the stage under calibration
    // ------------------------------------------------------------------------

    logic [6:0] trim_now, trim_stepped;
    logic       step_down, step_up, at_rail;

    assign trim_now     = stage_one_next ? trim1_code : trim2_code;
    assign step_down    = arriving && pair_b && last_pair && total > 0;
    assign step_up      = arriving && pair_b && last_pair && total < 0;
    assign at_rail      = step_down ? trim_now == '0 : trim_now == TRIM_MAX;
    assign trim_stepped = step_down ? trim_now - 7'd1 : trim_now + 7'd1;

    // ------------------------------------------------------------------------
    // Dither
    // ------------------------------------------------------------------------

    logic [6:0] lfsr_next;
    logic       new_pair;

    assign lfsr_next = {lfsr[5:0], lfsr[6] ^ lfsr[5]};
    assign new_pair  = !position_next[0] && position_next < 2 * WINDOW_PAIRS;

    // ------------------------------------------------------------------------
    // State and launched controls
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pd_held    <= 1'b0;
            cal_busy   <= 1'b0;
            running    <= 1'b0;
            stage_one  <= 1'b0;
            window     <= '0;
            position   <= '0;
            holdoff    <= '0;
            fresh      <= '0;
            lfsr       <= LFSR_SEED;
            pair_a     <= '0;
            votes      <= '0;
            trim_limit <= 1'b0;
            trim1_code <= TRIM_RESET;
            trim2_code <= TRIM_RESET;
            valid      <= 1'b0;
            cal1       <= 1'b0;
            cal2       <= 1'b0;
            force1     <= '0;
            dither     <= '0;
        end else begin
            if (trim_load && (pd || !cal_busy)) begin
                trim1_code <= trim1_in;
                trim2_code <= trim2_in;
            end

            // Power-down ends a calibration and freezes the rest
            if (pd) begin
                pd_held  <= 1'b1;
                cal_busy <= 1'b0;
                running  <= 1'b0;
                votes    <= '0;
                cal1     <= 1'b0;
                cal2     <= 1'b0;
                force1   <= '0;
                dither   <= '0;
                valid    <= 1'b0;
                fresh    <= '0;
                holdoff  <= 5'(RELEASE_WAIT);
            end else begin
                pd_held   <= 1'b0;
                cal_busy  <= busy_next;
                running   <= running_next;
                stage_one <= stage_one_next;
                window    <= window_next;
                position  <= position_next;
                if (holdoff != '0)
                    holdoff <= holdoff - 5'd1;

                if (accept) begin
                    trim_limit <= 1'b0;
                    votes      <= '0;
                end

                // Votes, and the trim step once the window's last pair is in
                if (arriving) begin
                    if (!pair_b)
                        pair_a <= partial;
                    else if (last_pair)
                        votes <= '0;
                    else
                        votes <= total;
                end
                if (step_down || step_up) begin
                    if (at_rail)
                        trim_limit <= 1'b1;
                    else if (stage_one_next)
                        trim1_code <= trim_stepped;
                    else
                        trim2_code <= trim_stepped;
                end

                // Launch
                if (running_next) begin
                    cal1   <= stage_one_next;
                    cal2   <= !stage_one_next;
                    force1 <= stage_one_next ? {1'b1, position_next[0]} : 2'b00;
                    if (new_pair) begin
                        lfsr   <= lfsr_next;
                        dither <= lfsr_next[2:0];
                    end
                end else begin
                    cal1   <= 1'b0;
                    cal2   <= 1'b0;
                    force1 <= '0;
                    dither <= '0;
                end

                // Codes of a calibration, and the first LATENCY after it, pd or reset, are not valid
                if (busy_next) begin
                    fresh <= '0;
                    valid <= 1'b0;
                end else if (fresh < LATENCY) begin
                    fresh <= fresh + 3'd1;
                    valid <= 1'b0;
                end else begin
                    valid <= 1'b1;
                end
            end
        end
    end

    // ------------------------------------------------------------------------
    // Thermometer lines
    // ------------------------------------------------------------------------

    for (genvar k = 0; k < 127; k++) begin : thermometer
        assign trim1[k] = trim1_code > k;
        assign trim2[k] = trim2_code > k;
    end

endmodule
