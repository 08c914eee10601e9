// Calibration testbench checks

`include "jonto_known.svh"

// Include this after the testbench's signals, because Icarus binds a name only after its declaration.
// The testbench declares clk, rst_n, done and seed, and the tasks use its hooks dac_step,
// forget_release_trim and check_reset_outputs.

localparam real ClockPeriod   = 50.0;
localparam int  SearchStart   = 16;
localparam int  ReleaseStart  = 46;
localparam int  DoneCycle     = 58;
localparam int  TimeoutCycles = 100;
localparam real DecisionGuard = 0.2;

typedef enum int {
    Reset,
    Settle,
    Search,
    Release,
    Run
} phase_t;

// Case bookkeeping
string        case_name = "power_up";
int           failures  = 0;
int           cases     = 0;
int           cycles    = 0;
bit           armed     = 1'b0;
logic [255:0] reported  = '0;

always #(ClockPeriod / 2.0) clk = !clk;

// Count clock edges since reset release
always @(posedge clk or negedge rst_n) begin
    if (!rst_n) cycles <= 0;
    else        cycles <= cycles + 1;
end

function automatic string phase_name(input phase_t phase);
    case (phase)
        Reset:   return "reset";
        Settle:  return "settle";
        Search:  return "search";
        Release: return "release";
        default: return "run";
    endcase
endfunction

function automatic phase_t expected_phase();
    if (rst_n !== 1'b1)          return Reset;
    if (cycles < SearchStart)    return Settle;
    if (cycles < ReleaseStart)   return Search;
    if (cycles < DoneCycle)      return Release;
    return Run;
endfunction

function automatic int saturate(input int value);
    return (value > 63) ? 63 : value;
endfunction

// Search result by the rounding rule, with the shift of one step
function automatic int expected_trim(input real offset);
    int result;
    result = 0;
    for (int c = 0; c < 64; c++) begin
        if (offset > (2 * c - 64) * dac_step()) result = c;
    end
    return result;
endfunction

// Offset in the middle of the interval that ends on a code
function automatic real code_centre(input int c);
    return (2 * c - 63) * dac_step();
endfunction

// Random offset kept away from the decision points
function automatic real random_offset();
    real offset;
    real point;
    offset = ($random(seed) % 10000) / 100.0;
    for (int c = 0; c < 64; c++) begin
        point = (2 * c - 64) * dac_step();
        if (offset > point - DecisionGuard && offset < point + DecisionGuard) offset = point + 2.0 * DecisionGuard;
    end
    return offset;
endfunction

task automatic fail(input string what);
    failures++;
    $display("FAIL %s: %s", case_name, what);
endtask

// Report a repeated check once per case
task automatic check_once(input int id, input bit ok, input string what);
    if (!ok && !reported[id]) begin
        reported[id] = 1'b1;
        fail(what);
    end
endtask

// Start a case
task automatic begin_case(input string name);
    @(negedge clk);
    #5;
    case_name = name;
    cases++;
    reported  = '0;
    $display("case %0d: %s", cases, name);
endtask

// Pulse the reset away from the clock edges
task automatic reset_logic();
    @(posedge clk);
    #7;
    rst_n = 1'b0;
    forget_release_trim();
    armed = 1'b1;

    // Check the asynchronous reset before the next edge
    #1;
    check_reset_outputs();

    repeat (3) @(negedge clk);
    #5;
    rst_n = 1'b1;
endtask

// Wait for done and check its cycle
task automatic wait_done();
    int waited;
    waited = 0;
    while (done !== 1'b1 && waited < TimeoutCycles) begin
        @(negedge clk);
        waited++;
    end
    if (done !== 1'b1)
        fail($sformatf("done still %b %0d cycles after reset release", done, cycles));
    else if (cycles != DoneCycle)
        fail($sformatf("done after %0d cycles, expected %0d", cycles, DoneCycle));
endtask
