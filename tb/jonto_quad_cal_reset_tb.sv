// Four-channel calibration logic reset test

`timescale 1ns / 1ps

module jonto_quad_cal_reset_tb;

    localparam real HalfPeriod = 25.0;
    localparam int  Channels   = 4;
    localparam int  RunCycles  = 64;
    localparam int  MidSearch  = 30;

    // Inputs, unknown at power-up
    logic       clk;
    logic       rst_n;
    logic [3:0] cmp;
    logic [3:0] thr;
    logic [1:0] hyst_pin;

    // Outputs
    logic [5:0] code   [Channels];
    logic       search [Channels];
    logic       hold   [Channels];
    logic [1:0] hyst   [Channels];
    logic       done;

    // Bookkeeping
    string       scenario = "power_up";
    int          unknowns = 0;
    logic [16:0] found    = '0;

    jonto_quad_cal dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .cmp      (cmp),
        .thr      (thr),
        .hyst_pin (hyst_pin),
        .code     (code),
        .search   (search),
        .hold     (hold),
        .hyst     (hyst),
        .done     (done)
    );

    // Reduce with XOR, because $isunknown passed as an argument gives wrong results in Icarus 13
    function automatic bit known(input logic [5:0] value);
        return (^value) !== 1'bx;
    endfunction

    // Count each output found X or Z once per scenario
    task automatic check_output(input int index, input string name, input logic [5:0] value, input int width,
                                input string where);
        string bits;
        if (!known(value) && !found[index]) begin
            found[index] = 1'b1;
            unknowns++;
            bits = $sformatf("%b", value);
            $display("UNKNOWN %s: %s %s %s", scenario, name, bits.substr(6 - width, 5), where);
        end
    endtask

    task automatic check_outputs(input string where);
        for (int channel = 0; channel < Channels; channel++) begin
            check_output(4 * channel, $sformatf("code[%0d]", channel), code[channel], 6, where);
            check_output(4 * channel + 1, $sformatf("search[%0d]", channel), {5'b0, search[channel]}, 1, where);
            check_output(4 * channel + 2, $sformatf("hold[%0d]", channel), {5'b0, hold[channel]}, 1, where);
            check_output(4 * channel + 3, $sformatf("hyst[%0d]", channel), {4'b0, hyst[channel]}, 2, where);
        end
        check_output(16, "done", {5'b0, done}, 1, where);
    endtask

    task automatic clock_cycle();
        #(HalfPeriod) clk = 1'b1;
        #(HalfPeriod) clk = 1'b0;
    endtask

    // Hold reset with the given inputs, then run the sequence past done
    task automatic reset_and_run(input string name, input logic clock_level, input logic clock_toggles,
                                 input logic [3:0] cmp_reset, input logic [3:0] thr_reset,
                                 input logic [1:0] hyst_reset, input logic [3:0] cmp_run,
                                 input logic [3:0] thr_run, input logic [1:0] hyst_run, input int run_cycles);
        scenario = name;
        found    = '0;
        $display("scenario: %s", name);

        // Assert reset between clock edges
        #(HalfPeriod / 2.0);
        rst_n    = 1'b0;
        cmp      = cmp_reset;
        thr      = thr_reset;
        hyst_pin = hyst_reset;
        clk      = clock_level;
        #1;
        check_outputs("as reset is asserted");

        // Hold reset with the clock stopped or running
        for (int index = 0; index < 4; index++) begin
            if (clock_toggles) clock_cycle();
            else #(2.0 * HalfPeriod);
        end
        check_outputs("at the end of reset");

        // Release reset with a running clock
        clk      = 1'b0;
        thr      = thr_run;
        hyst_pin = hyst_run;
        cmp      = cmp_run;
        #(HalfPeriod / 2.0);
        rst_n = 1'b1;
        #(HalfPeriod / 2.0);
        check_outputs("after reset release");
        for (int index = 1; index <= run_cycles; index++) begin
            clock_cycle();
            check_outputs($sformatf("at cycle %0d after reset release", index));
        end
    endtask

    initial begin
        // Power-up with every input unknown and no clock
        #1;
        reset_and_run("power_up_all_unknown", 1'bx, 1'b0, 4'bxxxx, 4'bxxxx, 2'bxx, 4'bxxxx, 4'd0, 2'd0, RunCycles);

        // Every input unknown with the clock running in reset
        reset_and_run("inputs_unknown_clocked", 1'b0, 1'b1, 4'bxxxx, 4'bxxxx, 2'bxx, 4'bxxxx, 4'd7, 2'd1, RunCycles);

        // Every input floating
        reset_and_run("inputs_floating", 1'bz, 1'b0, 4'bzzzz, 4'bzzzz, 2'bzz, 4'bzzzz, 4'd15, 2'd3, RunCycles);

        // Known levels, the comparators different from each other
        reset_and_run("inputs_low", 1'b0, 1'b1, 4'b0000, 4'd0, 2'd0, 4'b0000, 4'd0, 2'd0, RunCycles);
        reset_and_run("inputs_high", 1'b1, 1'b0, 4'b1111, 4'd15, 2'd3, 4'b1111, 4'd15, 2'd3, RunCycles);
        reset_and_run("inputs_mixed", 1'b1, 1'b1, 4'b0110, 4'b1010, 2'b01, 4'b1001, 4'b0101, 2'b10, MidSearch);

        // Reset in the middle of the search with every input unknown
        reset_and_run("search_interrupted", 1'bx, 1'b1, 4'bxxxx, 4'bxxxx, 2'bxx, 4'b0101, 4'd9, 2'd1, RunCycles);

        // One comparator still unknown after release, the others known
        reset_and_run("one_cmp_unknown", 1'bx, 1'b0, 4'bxxxx, 4'bxxxx, 2'bxx, 4'b1x01, 4'd3, 2'd2, RunCycles);

        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
