// Reset test checks

`include "jonto_known.svh"

// The testbench declares Channels before this file and check_outputs after it

localparam real HalfPeriod = 25.0;
localparam int  RunCycles  = 64;
localparam int  MidSearch  = 30;

// Inputs, unknown at power-up
logic                clk;
logic                rst_n;
logic [Channels-1:0] cmp;
logic [3:0]          thr;
logic [1:0]          hyst_pin;

// Scenario bookkeeping
string               scenario = "power_up";
int                  unknowns = 0;
logic [4*Channels:0] found    = '0;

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

task automatic clock_cycle();
    #(HalfPeriod) clk = 1'b1;
    #(HalfPeriod) clk = 1'b0;
endtask

// Hold reset with the given inputs, then run the sequence past done
task automatic reset_and_run(input string name, input logic clock_level, input logic clock_toggles,
                             input logic [Channels-1:0] cmp_reset, input logic [3:0] thr_reset,
                             input logic [1:0] hyst_reset, input logic [Channels-1:0] cmp_run,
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

// Run the scenarios in which every comparator sees the same level
task automatic run_common_scenarios();
    // Power-up with every input unknown and no clock
    reset_and_run("power_up_all_unknown", 1'bx, 1'b0, {Channels{1'bx}}, 4'bxxxx, 2'bxx, {Channels{1'bx}}, 4'd0,
                  2'd0, RunCycles);

    // Every input unknown with the clock running in reset
    reset_and_run("inputs_unknown_clocked", 1'b0, 1'b1, {Channels{1'bx}}, 4'bxxxx, 2'bxx, {Channels{1'bx}}, 4'd7,
                  2'd1, RunCycles);

    // Every input floating
    reset_and_run("inputs_floating", 1'bz, 1'b0, {Channels{1'bz}}, 4'bzzzz, 2'bzz, {Channels{1'bz}}, 4'd15, 2'd3,
                  RunCycles);

    // Known levels
    reset_and_run("inputs_low", 1'b0, 1'b1, {Channels{1'b0}}, 4'd0, 2'd0, {Channels{1'b0}}, 4'd0, 2'd0, RunCycles);
    reset_and_run("inputs_high", 1'b1, 1'b0, {Channels{1'b1}}, 4'd15, 2'd3, {Channels{1'b1}}, 4'd15, 2'd3,
                  RunCycles);
endtask
