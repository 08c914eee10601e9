// JONTO channel model

`timescale 1ns / 1ps

module jonto_model (
    input  logic [5:0] code,
    input  logic       search,
    input  logic       hold,
    input  logic [1:0] hyst,
    input  real        offset_mv,
    output logic       tot,
    output logic       cmp,
    output real        preamp_mv,
    output real        stage1_mv,
    output real        shaper_mv,
    output real        dac_mv
);

    // Integration step of every section
    localparam real Step = 0.05;

    // Preamplifier: transimpedance RF, rise pole, and the RF-CF pole, which the loop splits
    // into a pole pair with a zero
    real preamp_kohm    = 25.0;
    real preamp_zero_ns = 25.0;
    real rise_ns        = 3.0;
    real tail_tau_ns    = 25.0;
    real tail_q         = 0.6;

    // Shaper stage 1: gain R3 / R1, pole-zero network zero C1 (R1 + R2), pole pair T and Q
    real stage1_gain    = 2.4;
    real stage1_zero_ns = 25.0;
    real stage1_tau_ns  = 8.0;
    real stage1_q       = 0.5;

    // Shaper stage 2: bipolar zero at DC from C2, centre gain, pole pair T and Q
    real stage2_gain   = 2.55;
    real stage2_tau_ns = 8.0;
    real stage2_q      = 0.5;

    // Large-signal term of the shaper output, y = x (1 - k x^2)
    real cubic_per_mv2 = 0.0;

    // Stage-1 output levels with the summing nodes open and closed
    real hold_level_mv = 0.0;
    real run_level_mv  = 0.0;

    // DAC step and the search shift of tree B
    real dac_step_mv     = 1.395;
    real search_shift_mv = -1.395;

    // Discriminator trip points, overdrive charge and fixed delay
    real trip_up_mv[4]   = '{0.0, 1.0, 2.0, 3.0};
    real trip_down_mv[4] = '{0.0, -1.0, -2.0, -3.0};
    real overdrive_mv_ns = 1.0;
    real delay_ns        = 5.0;

    // Wire current pulse, 1 ns rise and 4 ns fall
    real pulse_start = -1.0;
    real pulse_peak  = 0.0;

    // Section states
    real rise_state, tail_state, tail_slope;
    real stage1_state, stage1_slope, stage2_state, stage2_slope;
    real linear_mv, input_mv, overdrive_area;
    real wire_ua;
    logic decision;

    // Read fitted parameters
    initial begin : read_parameters
        string path, name;
        int file, count;
        real value;

        if ($value$plusargs("jonto_params=%s", path)) begin
            file = $fopen(path, "r");
            if (file == 0) $fatal(1, "jonto_model: cannot open %s", path);
            while (!$feof(file)) begin
                count = $fscanf(file, "%s %f\n", name, value);
                if (count != 2) $fatal(1, "jonto_model: unreadable line in %s", path);
                if (name == "preamp_kohm") preamp_kohm = value;
                else if (name == "preamp_zero_ns") preamp_zero_ns = value;
                else if (name == "rise_ns") rise_ns = value;
                else if (name == "tail_tau_ns") tail_tau_ns = value;
                else if (name == "tail_q") tail_q = value;
                else if (name == "stage1_gain") stage1_gain = value;
                else if (name == "stage1_zero_ns") stage1_zero_ns = value;
                else if (name == "stage1_tau_ns") stage1_tau_ns = value;
                else if (name == "stage1_q") stage1_q = value;
                else if (name == "stage2_gain") stage2_gain = value;
                else if (name == "stage2_tau_ns") stage2_tau_ns = value;
                else if (name == "stage2_q") stage2_q = value;
                else if (name == "cubic_per_mv2") cubic_per_mv2 = value;
                else if (name == "hold_level_mv") hold_level_mv = value;
                else if (name == "run_level_mv") run_level_mv = value;
                else if (name == "dac_step_mv") dac_step_mv = value;
                else if (name == "search_shift_mv") search_shift_mv = value;
                else if (name == "trip_up0_mv") trip_up_mv[0] = value;
                else if (name == "trip_up1_mv") trip_up_mv[1] = value;
                else if (name == "trip_up2_mv") trip_up_mv[2] = value;
                else if (name == "trip_up3_mv") trip_up_mv[3] = value;
                else if (name == "trip_down0_mv") trip_down_mv[0] = value;
                else if (name == "trip_down1_mv") trip_down_mv[1] = value;
                else if (name == "trip_down2_mv") trip_down_mv[2] = value;
                else if (name == "trip_down3_mv") trip_down_mv[3] = value;
                else if (name == "overdrive_mv_ns") overdrive_mv_ns = value;
                else if (name == "delay_ns") delay_ns = value;
                else $fatal(1, "jonto_model: unknown parameter %s in %s", name, path);
            end
            $fclose(file);
        end
    end

    // Inject a charge on the wire
    task automatic hit(input real charge_fc);
        pulse_start = $realtime;
        pulse_peak  = 2.0 * charge_fc / 5.0;
    endtask

    function automatic real wire_current(input real time_ns);
        real age;
        age = time_ns - pulse_start;
        if (pulse_start < 0.0 || age < 0.0 || age > 5.0) return 0.0;
        if (age < 1.0) return pulse_peak * age;
        return pulse_peak * (5.0 - age) / 4.0;
    endfunction

    // Advance a first-order lowpass by one step
    function automatic real lowpass(input real state, input real target, input real tau_ns);
        return state + (target - state) * (1.0 - $exp(-Step / tau_ns));
    endfunction

    // Advance T^2 y'' + (T / Q) y' + y = u by one step, semi-implicit
    task automatic pole_pair(inout real y, inout real slope, input real u, input real tau_ns, input real q);
        slope = slope + Step * (u - y - tau_ns / q * slope) / (tau_ns * tau_ns);
        y     = y + Step * slope;
    endtask

    // DAC output, tree A at code c and tree B at 63 - c, or 64 - c while searching
    assign dac_mv = (2.0 * code - 63.0) * dac_step_mv + (search ? search_shift_mv : 0.0);

    initial begin
        rise_state     = 0.0;
        tail_state     = 0.0;
        tail_slope     = 0.0;
        stage1_state   = 0.0;
        stage1_slope   = 0.0;
        stage2_state   = 0.0;
        stage2_slope   = 0.0;
        overdrive_area = 0.0;
        decision       = 1'b0;
        tot            = 1'b0;
        preamp_mv      = 0.0;
        stage1_mv      = 0.0;
        shaper_mv      = 0.0;
    end

    // Step every section
    always #(Step) begin
        // Preamplifier, RF (1 + s Tz) over the rise pole and the pole pair
        wire_ua    = wire_current($realtime);
        rise_state = lowpass(rise_state, wire_ua, rise_ns);
        pole_pair(tail_state, tail_slope, rise_state, tail_tau_ns, tail_q);
        preamp_mv  = preamp_kohm * (tail_state + preamp_zero_ns * tail_slope);

        // Stage 1, G (1 + s Tz) over its pole pair, the network cut while hold is high
        input_mv = hold ? 0.0 : preamp_mv;
        pole_pair(stage1_state, stage1_slope, stage1_gain * input_mv + (hold ? hold_level_mv : run_level_mv),
                  stage1_tau_ns, stage1_q);
        stage1_mv = stage1_state + stage1_zero_ns * stage1_slope;

        // Stage 2, bandpass G (s T / Q) over its pole pair
        pole_pair(stage2_state, stage2_slope, stage2_gain * stage1_mv, stage2_tau_ns, stage2_q);
        linear_mv = stage2_tau_ns / stage2_q * stage2_slope;
        shaper_mv = linear_mv * (1.0 - cubic_per_mv2 * linear_mv * linear_mv);

        // Discriminator, fires once the overdrive beyond the trip point has integrated
        if (!decision) begin
            if (shaper_mv + offset_mv - dac_mv > trip_up_mv[hyst])
                overdrive_area += (shaper_mv + offset_mv - dac_mv - trip_up_mv[hyst]) * Step;
            else
                overdrive_area = 0.0;
        end else begin
            if (shaper_mv + offset_mv - dac_mv < trip_down_mv[hyst])
                overdrive_area += (trip_down_mv[hyst] - shaper_mv - offset_mv + dac_mv) * Step;
            else
                overdrive_area = 0.0;
        end
        if (overdrive_area >= overdrive_mv_ns) begin
            decision       = !decision;
            overdrive_area = 0.0;
            tot <= #(delay_ns) decision;
        end
    end

    assign cmp = tot;

endmodule
