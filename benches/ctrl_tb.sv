// ============================================================================
// ctrl_tb.sv   controller against the reference vectors, every half clock
// ============================================================================

`timescale 1ns/1ps

module ctrl_tb;

    localparam int FIELDS   = 22;
    localparam int REPORTED = 10;

    // Width of each vector field, in file order
    function automatic int width(input int index);
        case (index)
            0:                      width = 32;
            5, 6, 19, 20:           width = 7;
            7, 8:                   width = 19;
            9:                      width = 10;
            15, 21:                 width = 2;
            16:                     width = 3;
            17, 18:                 width = 127;
            default:                width = 1;
        endcase
    endfunction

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

    logic [127:0] field [FIELDS];
    logic [1:0]   force2_held;
    integer       handle, status, clocks, failures, reported, index;
    reg   [8*1024-1:0] path;

    // One output against its expected value
    task automatic check(input string edge_name, input string port, input logic [126:0] got,
                         input logic [126:0] expected);
        if (got !== expected) begin
            failures = failures + 1;
            if (reported < REPORTED) begin
                reported = reported + 1;
                $display("ctrl_tb mismatch clock %0d %s %s got %h expected %h",
                         clocks, edge_name, port, got, expected);
            end
        end
    endtask

    task automatic check_outputs(input string edge_name, input logic [1:0] force2_expected);
        check(edge_name, "code",       code,       field[9]);
        check(edge_name, "valid",      valid,      field[10]);
        check(edge_name, "cal_busy",   cal_busy,   field[11]);
        check(edge_name, "trim_limit", trim_limit, field[12]);
        check(edge_name, "cal1",       cal1,       field[13]);
        check(edge_name, "cal2",       cal2,       field[14]);
        check(edge_name, "force1",     force1,     field[15]);
        check(edge_name, "dither",     dither,     field[16]);
        check(edge_name, "trim1",      trim1,      field[17]);
        check(edge_name, "trim2",      trim2,      field[18]);
        check(edge_name, "trim1_code", trim1_code, field[19]);
        check(edge_name, "trim2_code", trim2_code, field[20]);
        check(edge_name, "force2",     force2,     force2_expected);
    endtask

    // Period of 200 ns: inputs at 0, rising edge at 50, falling at 150
    initial begin
        clk         = 1'b0;
        rst_n       = 1'b1;
        pd          = 1'b0;
        cal_start   = 1'b0;
        raw         = '0;
        trim_load   = 1'b0;
        trim1_in    = '0;
        trim2_in    = '0;
        force2_held = '0;
        clocks      = 0;
        failures    = 0;
        reported    = 0;
        if (!$value$plusargs("vectors=%s", path)) begin
            $display("ctrl_tb error: no +vectors= file given");
            $finish;
        end
        handle = $fopen(path, "r");
        if (handle == 0) begin
            $display("ctrl_tb error: cannot open the vector file");
            $finish;
        end
        #10;

        status = 0;
        while (status != -1) begin
            status = $fscanf(handle, "%h %h %h %h %h %h %h %h %h %h %h %h %h %h %h %h %h %h %h %h %h %h\n",
                             field[0], field[1], field[2], field[3], field[4], field[5], field[6],
                             field[7], field[8], field[9], field[10], field[11], field[12], field[13],
                             field[14], field[15], field[16], field[17], field[18], field[19],
                             field[20], field[21]);
            if (status != -1) begin
                if (status != FIELDS) begin
                    $display("ctrl_tb error: vector line %0d holds %0d readable fields, not %0d",
                             clocks + 1, status, FIELDS);
                    $finish;
                end
                if (field[0] != clocks) begin
                    $display("ctrl_tb error: vector line %0d is numbered %0d", clocks + 1, field[0]);
                    $finish;
                end
                for (index = 0; index < FIELDS; index = index + 1) begin
                    if (^field[index] === 1'bx) begin
                        $display("ctrl_tb error: vector line %0d field %0d holds x or z",
                                 clocks + 1, index + 1);
                        $finish;
                    end
                    if ((field[index] >> width(index)) != 0) begin
                        $display("ctrl_tb error: vector line %0d field %0d is wider than %0d bits",
                                 clocks + 1, index + 1, width(index));
                        $finish;
                    end
                end

                rst_n     = field[1][0];
                pd        = field[2][0];
                cal_start = field[3][0];
                trim_load = field[4][0];
                trim1_in  = field[5][6:0];
                trim2_in  = field[6][6:0];
                raw       = field[7][18:0];
                #50 clk = 1'b1;
                #40 check_outputs("rise", rst_n ? force2_held : 2'b00);
                #10 raw = field[8][18:0];
                #50 clk = 1'b0;
                force2_held = field[21][1:0];
                #40 check_outputs("fall", force2_held);
                #10 clocks = clocks + 1;
            end
        end

        $fclose(handle);
        $display("ctrl_tb checked %0d clocks, %0d mismatches", clocks, failures);
        $finish;
    end

endmodule
