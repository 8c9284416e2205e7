// ============================================================================
// ctrl_reset_tb.sv   controller outputs known after reset
// ============================================================================

`timescale 1ns/1ps

module ctrl_reset_tb;

    localparam int CLOCKS = 12;

    logic         clk;
    logic         rst_n;
    logic         pd;
    logic         cal_start;
    logic [18:0]  raw;
    logic         trim_load;
    logic [6:0]   trim1_in;
    logic [6:0]   trim2_in;
    logic [9:0]   code;
    logic         valid;
    logic         cal_busy;
    logic         trim_limit;
    logic         cal1;
    logic         cal2;
    logic [1:0]   force1;
    logic [1:0]   force2;
    logic [2:0]   dither;
    logic [126:0] trim1;
    logic [126:0] trim2;
    logic [6:0]   trim1_code;
    logic [6:0]   trim2_code;

    yamrefpipe_ctrl dut (
        .clk(clk), .rst_n(rst_n), .pd(pd), .cal_start(cal_start), .raw(raw),
        .trim_load(trim_load), .trim1_in(trim1_in), .trim2_in(trim2_in),
        .code(code), .valid(valid), .cal_busy(cal_busy), .trim_limit(trim_limit),
        .cal1(cal1), .cal2(cal2), .force1(force1), .force2(force2), .dither(dither),
        .trim1(trim1), .trim2(trim2), .trim1_code(trim1_code), .trim2_code(trim2_code)
    );

    logic [289:0] outputs;
    integer       unknown, checks, bit_index;

    assign outputs = {code, valid, cal_busy, trim_limit, cal1, cal2, force1, force2, dither,
                      trim1, trim2, trim1_code, trim2_code};

    task automatic count_unknown();
        checks = checks + 1;
        for (bit_index = 0; bit_index < $bits(outputs); bit_index = bit_index + 1)
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
                unknown = unknown + 1;
    endtask

    // rst_n falls from 1 so that the reset edge is seen, with every input known
    initial begin
        unknown   = 0;
        checks    = 0;
        clk       = 1'b0;
        rst_n     = 1'b1;
        pd        = 1'b0;
        cal_start = 1'b0;
        raw       = 19'h2A5A5;
        trim_load = 1'b0;
        trim1_in  = 7'd0;
        trim2_in  = 7'd0;
        #10 rst_n = 1'b0;

        // Held in reset through two clocks
        #40 count_unknown();
        repeat (2) begin
            #50 clk = 1'b1;
            #50 clk = 1'b0;
            count_unknown();
        end

        // Released, converting a changing raw word
        #50 rst_n = 1'b1;
        repeat (CLOCKS) begin
            #50 clk = 1'b1;
            #40 count_unknown();
            #10 raw = {raw[17:0], raw[18] ^ raw[13]};
            #50 clk = 1'b0;
            #40 count_unknown();
            #10;
        end

        $display("ctrl_reset_tb checked %0d times, %0d unknown output bits", checks, unknown);
        $finish;
    end

endmodule
