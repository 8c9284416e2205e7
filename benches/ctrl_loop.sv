// ============================================================================
// ctrl_loop.sv   controller ports for d_cosim in the converter benches
// ============================================================================

`timescale 1ns/1ps

// ngspice's Icarus shim passes one 32-bit word a port, and a wider port
// silently reads as 0, so the thermometer lines leave in words of at most
// 32 bits. The lower 64 lines of each trim leave inverted and are inverted
// back in the bench. d_cosim holds every output at 0 until the first time
// step, so the operating point then already sees the reset code 64.
module yamrefpipe_ctrl_loop (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        pd,
    input  logic        cal_start,
    input  logic [18:0] raw,
    input  logic        trim_load,
    input  logic [6:0]  trim1_in,
    input  logic [6:0]  trim2_in,
    output logic [9:0]  code,
    output logic        valid,
    output logic        cal_busy,
    output logic        trim_limit,
    output logic        cal1,
    output logic        cal2,
    output logic [1:0]  force1,
    output logic [1:0]  force2,
    output logic [2:0]  dither,
    output logic [30:0] trim1_upper_high,
    output logic [31:0] trim1_upper_low,
    output logic [31:0] trim1_lower_high_n,
    output logic [31:0] trim1_lower_low_n,
    output logic [30:0] trim2_upper_high,
    output logic [31:0] trim2_upper_low,
    output logic [31:0] trim2_lower_high_n,
    output logic [31:0] trim2_lower_low_n,
    output logic [6:0]  trim1_code,
    output logic [6:0]  trim2_code
);

    logic [126:0] trim1, trim2;

    yamrefpipe_ctrl controller (
        .clk, .rst_n, .pd, .cal_start, .raw, .trim_load, .trim1_in, .trim2_in,
        .code, .valid, .cal_busy, .trim_limit, .cal1, .cal2, .force1, .force2,
        .dither, .trim1, .trim2, .trim1_code, .trim2_code
    );

    // Thermometer words
    assign trim1_upper_high   = trim1[126:96];
    assign trim1_upper_low    = trim1[95:64];
    assign trim1_lower_high_n = ~trim1[63:32];
    assign trim1_lower_low_n  = ~trim1[31:0];
    assign trim2_upper_high   = trim2[126:96];
    assign trim2_upper_low    = trim2[95:64];
    assign trim2_lower_high_n = ~trim2[63:32];
    assign trim2_lower_low_n  = ~trim2[31:0];

endmodule
