// Calibration logic reset test

`timescale 1ns / 1ps

module jonto_cal_reset_tb;

    localparam int Channels = 1;

    `include "jonto_reset_checks.svh"

    // Outputs
    logic [5:0] code;
    logic       search;
    logic       hold;
    logic [1:0] hyst;
    logic       done;

    jonto_cal dut (.*);

    task automatic check_outputs(input string where);
        check_output(0, "code", code, 6, where);
        check_output(1, "search", {5'b0, search}, 1, where);
        check_output(2, "hold", {5'b0, hold}, 1, where);
        check_output(3, "hyst", {4'b0, hyst}, 2, where);
        check_output(4, "done", {5'b0, done}, 1, where);
    endtask

    initial begin
        #1;
        run_common_scenarios();

        // Known levels, mixed
        reset_and_run("inputs_mixed", 1'b1, 1'b1, 1'b0, 4'b1010, 2'b01, 1'b1, 4'b0101, 2'b10, MidSearch);

        // Reset in the middle of the search with every input unknown
        reset_and_run("search_interrupted", 1'bx, 1'b1, 1'bx, 4'bxxxx, 2'bxx, 1'b0, 4'd9, 2'd1, RunCycles);

        // Unknown inputs in reset, known comparator after release
        reset_and_run("unknown_then_known_cmp", 1'bx, 1'b0, 1'bx, 4'bxxxx, 2'bxx, 1'b1, 4'd3, 2'd2, RunCycles);

        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
