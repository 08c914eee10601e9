// Four-channel calibration logic reset test

`timescale 1ns / 1ps

module jonto_quad_cal_reset_tb;

    localparam int Channels = 4;

    `include "jonto_reset_checks.svh"

    // Outputs
    logic [5:0] code   [Channels];
    logic       search [Channels];
    logic       hold   [Channels];
    logic [1:0] hyst   [Channels];
    logic       done;

    jonto_quad_cal dut (.*);

    task automatic check_outputs(input string where);
        for (int channel = 0; channel < Channels; channel++) begin
            check_output(4 * channel, $sformatf("code[%0d]", channel), code[channel], 6, where);
            check_output(4 * channel + 1, $sformatf("search[%0d]", channel), {5'b0, search[channel]}, 1, where);
            check_output(4 * channel + 2, $sformatf("hold[%0d]", channel), {5'b0, hold[channel]}, 1, where);
            check_output(4 * channel + 3, $sformatf("hyst[%0d]", channel), {4'b0, hyst[channel]}, 2, where);
        end
        check_output(16, "done", {5'b0, done}, 1, where);
    endtask

    initial begin
        #1;
        run_common_scenarios();

        // Known levels, the comparators different from each other
        reset_and_run("inputs_mixed", 1'b1, 1'b1, 4'b0110, 4'b1010, 2'b01, 4'b1001, 4'b0101, 2'b10, MidSearch);

        // Reset in the middle of the search with every input unknown
        reset_and_run("search_interrupted", 1'bx, 1'b1, 4'bxxxx, 4'bxxxx, 2'bxx, 4'b0101, 4'd9, 2'd1, RunCycles);

        // One comparator still unknown after release, the others known
        reset_and_run("one_cmp_unknown", 1'bx, 1'b0, 4'bxxxx, 4'bxxxx, 2'bxx, 4'b1x01, 4'd3, 2'd2, RunCycles);

        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
