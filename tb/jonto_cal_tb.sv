// Calibration logic testbench

`timescale 1ns / 1ps

module jonto_cal_tb;

    localparam real ClockPeriod   = 50.0;
    localparam int  SearchStart   = 16;
    localparam int  ReleaseStart  = 46;
    localparam int  DoneCycle     = 58;
    localparam int  TimeoutCycles = 100;
    localparam int  RandomCases   = 16;
    localparam real DecisionGuard = 0.2;

    typedef enum int {
        Reset,
        Settle,
        Search,
        Release,
        Run
    } phase_t;

    // Stimulus
    logic       clk         = 1'b0;
    logic       rst_n       = 1'b1;
    logic [3:0] thr         = 4'd0;
    logic [1:0] hyst_pin    = 2'd0;
    logic       cmp_unknown = 1'b0;
    real        offset_mv   = 0.0;

    // Logic and model signals
    logic [5:0] code;
    logic       search;
    logic       hold;
    logic [1:0] hyst;
    logic       done;
    logic       tot;
    logic       model_cmp;
    logic       cmp;
    real        preamp_mv;
    real        stage1_mv;
    real        shaper_mv;
    real        dac_mv;

    // Bookkeeping
    string       case_name    = "power_up";
    int          failures     = 0;
    int          cases        = 0;
    int          cycles       = 0;
    int          release_trim = -1;
    bit          armed        = 1'b0;
    logic [63:0] reported     = '0;
    int          seed         = 20261;

    // Mux an unknown onto the comparator line
    assign cmp = cmp_unknown ? 1'bx : model_cmp;

    jonto_cal dut (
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

    jonto_model model (
        .code      (code),
        .search    (search),
        .hold      (hold),
        .hyst      (hyst),
        .offset_mv (offset_mv),
        .tot       (tot),
        .cmp       (model_cmp),
        .preamp_mv (preamp_mv),
        .stage1_mv (stage1_mv),
        .shaper_mv (shaper_mv),
        .dac_mv    (dac_mv)
    );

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

    // Reduce with XOR, because $isunknown passed as an argument gives wrong results in Icarus 13
    function automatic bit known(input logic [15:0] value);
        return (^value) !== 1'bx;
    endfunction

    function automatic int saturate(input int value);
        return (value > 63) ? 63 : value;
    endfunction

    // Search result by the rounding rule, with the shift of one step
    function automatic int expected_trim(input real offset);
        int result;
        result = 0;
        for (int c = 0; c < 64; c++) begin
            if (offset > (2 * c - 64) * model.dac_step_mv) result = c;
        end
        return result;
    endfunction

    // Offset in the middle of the interval that ends on a code
    function automatic real code_centre(input int c);
        return (2 * c - 63) * model.dac_step_mv;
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

    // Check the sequence at every falling edge
    always @(negedge clk) begin : monitor
        phase_t phase;
        logic   active;
        int     id;

        if (armed) begin
            phase  = expected_phase();
            active = (phase == Reset) || (phase == Settle) || (phase == Search);
            id     = 8 * int'(phase);

            check_once(id, hold === active,
                       $sformatf("hold %b in %s at cycle %0d, expected %b", hold, phase_name(phase), cycles, active));
            check_once(id + 1, search === active,
                       $sformatf("search %b in %s at cycle %0d, expected %b", search, phase_name(phase), cycles, active));
            check_once(id + 2, done === (phase == Run),
                       $sformatf("done %b in %s at cycle %0d", done, phase_name(phase), cycles));
            check_once(id + 3, hyst === ((phase == Run) ? hyst_pin : 2'b00),
                       $sformatf("hyst %b in %s at cycle %0d with hyst_pin %b", hyst, phase_name(phase), cycles, hyst_pin));
            check_once(id + 4, known({code, search, hold, hyst, done}),
                       $sformatf("outputs unknown in %s at cycle %0d (code %b search %b hold %b hyst %b done %b)",
                                 phase_name(phase), cycles, code, search, hold, hyst, done));
            check_once(id + 5, known(dut.trim),
                       $sformatf("trim %b in %s at cycle %0d", dut.trim, phase_name(phase), cycles));

            case (phase)
                Reset, Settle: begin
                    check_once(id + 6, code === 6'd32,
                               $sformatf("code %0d in %s at cycle %0d, expected 32", code, phase_name(phase), cycles));
                end
                Release, Run: begin
                    if (release_trim < 0) release_trim = dut.trim;
                    check_once(id + 6, code === saturate(release_trim + thr),
                               $sformatf("code %0d in %s at cycle %0d, expected trim %0d + thr %0d saturated",
                                         code, phase_name(phase), cycles, release_trim, thr));
                end
                default: ;
            endcase
        end
    end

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
        release_trim = -1;
        armed = 1'b1;

        // Check the asynchronous reset before the next edge
        #1;
        if (hold !== 1'b1 || search !== 1'b1 || hyst !== 2'b00 || done !== 1'b0 || code !== 6'd32)
            fail($sformatf("asynchronous reset gave hold %b search %b hyst %b done %b code %b",
                           hold, search, hyst, done, code));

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

    // Check the code after done
    task automatic check_code(input real offset);
        int expected;
        expected = saturate(expected_trim(offset) + thr);
        repeat (2) @(negedge clk);
        if (code !== expected)
            fail($sformatf("code %0d after done, expected %0d (offset %.3f mV, thr %0d)", code, expected, offset, thr));
        #5;
    endtask

    // Run one full calibration
    task automatic calibrate(input real offset, input int threshold, input int hysteresis);
        offset_mv = offset;
        thr       = threshold;
        hyst_pin  = hysteresis;
        reset_logic();
        wait_done();
        check_code(offset);
    endtask

    // Random offset kept away from the decision points
    function automatic real random_offset();
        real offset;
        real point;
        offset = ($random(seed) % 10000) / 100.0;
        for (int c = 0; c < 64; c++) begin
            point = (2 * c - 64) * model.dac_step_mv;
            if (offset > point - DecisionGuard && offset < point + DecisionGuard) offset = point + 2.0 * DecisionGuard;
        end
        return offset;
    endfunction

    initial begin : stimulus
        real offset;
        int  threshold;
        int  hysteresis;
        bit  pulse_seen;

        // Every trim code from the middle of its interval
        for (int c = 0; c < 64; c++) begin
            begin_case($sformatf("code_%0d", c));
            calibrate(code_centre(c), 0, c % 4);
        end

        // Offsets beyond the trim range
        begin_case("offset_above_range");
        calibrate(100.0, 0, 1);
        begin_case("offset_below_range");
        calibrate(-100.0, 0, 2);

        // Random offsets, thresholds and hysteresis
        for (int index = 0; index < RandomCases; index++) begin
            offset     = random_offset();
            threshold  = $unsigned($random(seed)) % 16;
            hysteresis = $unsigned($random(seed)) % 4;
            begin_case($sformatf("random_%0d", index));
            calibrate(offset, threshold, hysteresis);
        end

        // Saturation of trim + thr
        begin_case("saturation_at_63");
        calibrate(code_centre(48), 15, 0);
        begin_case("saturation_at_64");
        calibrate(code_centre(49), 15, 0);
        begin_case("saturation_at_78");
        calibrate(code_centre(63), 15, 3);

        // Threshold and hysteresis pins changed after done
        begin_case("pins_after_done");
        calibrate(code_centre(50), 0, 0);
        for (int value = 0; value < 16; value++) begin
            @(negedge clk);
            #3 thr = value;
            #1;
            if (code !== saturate(50 + value))
                fail($sformatf("code %0d with thr %0d after done, expected %0d", code, value, saturate(50 + value)));
        end
        for (int value = 0; value < 4; value++) begin
            @(negedge clk);
            #3 hyst_pin = value;
            #1;
            if (hyst !== value)
                fail($sformatf("hyst %b with hyst_pin %0d after done", hyst, value));
        end
        repeat (2) @(negedge clk);

        // Second reset during run
        begin_case("reset_in_run");
        calibrate(code_centre(10), 2, 1);
        repeat (20) @(negedge clk);
        offset_mv = code_centre(41);
        reset_logic();
        wait_done();
        check_code(code_centre(41));

        // Second reset during the search
        begin_case("reset_in_search");
        offset_mv = code_centre(7);
        thr       = 0;
        hyst_pin  = 0;
        reset_logic();
        wait (cycles == 30);
        offset_mv = code_centre(58);
        reset_logic();
        wait_done();
        check_code(code_centre(58));

        // Hit while hold is high, timed so that an uncut pulse would keep bit 4
        begin_case("hit_during_search");
        offset_mv = code_centre(37);
        thr       = 0;
        hyst_pin  = 0;
        reset_logic();
        wait (cycles == 23);
        @(negedge clk);
        model.hit(100.0);
        wait_done();
        check_code(code_centre(37));

        // Repeat the hit after done, where it must reach tot
        thr = 3;
        repeat (4) @(negedge clk);
        if (tot !== 1'b0) fail($sformatf("tot %b before the hit after done, expected 0", tot));
        model.hit(100.0);
        pulse_seen = 1'b0;
        repeat (200) begin
            #1;
            if (tot === 1'b1) pulse_seen = 1'b1;
        end
        if (!pulse_seen) fail("a 100 fC hit after done gave no pulse on tot");
        repeat (4) @(negedge clk);

        // Unknown on cmp across the decision of bit 4
        begin_case("cmp_unknown_at_decision");
        offset_mv = code_centre(21);
        thr       = 5;
        hyst_pin  = 2;
        reset_logic();
        wait (cycles == 22);
        @(negedge clk);
        cmp_unknown = 1'b1;
        wait (cycles == 28);
        @(negedge clk);
        cmp_unknown = 1'b0;
        wait_done();
        repeat (2) @(negedge clk);
        if (!known(code)) fail($sformatf("code %b after done", code));

        // Unknown on cmp between decisions, flushed by the synchroniser
        begin_case("cmp_unknown_between_decisions");
        offset_mv = code_centre(44);
        thr       = 3;
        hyst_pin  = 1;
        reset_logic();
        wait (cycles == 32);
        @(negedge clk);
        cmp_unknown = 1'b1;
        @(negedge clk);
        cmp_unknown = 1'b0;
        wait_done();
        check_code(code_centre(44));

        // Unknown on cmp through the whole search
        begin_case("cmp_unknown_whole_search");
        offset_mv   = code_centre(12);
        thr         = 0;
        hyst_pin    = 3;
        cmp_unknown = 1'b1;
        reset_logic();
        wait_done();
        cmp_unknown = 1'b0;
        repeat (2) @(negedge clk);
        if (!known(code)) fail($sformatf("code %b after done", code));

        // Recover with a clean calibration
        begin_case("after_unknown");
        calibrate(code_centre(29), 0, 0);

        $display("failures = %0d", failures);
        $display("cases = %0d", cases);
        $finish;
    end

endmodule
