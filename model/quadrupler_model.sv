// Real-number model of the quadrupler
`timescale 1ns/1ps

module quadrupler_model (
    input  logic [5:0] code,
    input  logic       sample,
    input  logic       strobe,
    input  logic       swap,
    input  logic       shift,
    input  real        drift,
    output logic       decision
);

    // A 20 ps step gives 33 steps a beat at 1.5 GHz of tank detuning, and 0.23 rad a step at 1.8 GHz.
    localparam real STEP_NS = 0.02;
    localparam real STEP_S = STEP_NS * 1e-9;
    localparam real SETTLE_NS = 2.0;
    localparam real PI = 3.14159265358979;
    localparam int CODES = 64;
    localparam int STATES = 6;

    // Parameters from the +model file
    real reference_hz, injection_ratio, tank_q;
    real detector_gain, detector_level_v, detector_tau_s;
    real offset_v, threshold_rise_v, threshold_fall_v;
    real swap_rise_share, swap_fall_share;
    real tank_hz[CODES];
    real amplitude_v[CODES];

    // Drift states of the same part at other temperatures and supplies; state 0 is the one above
    int  drift_states;
    real state_ratio[1:STATES], state_q[1:STATES];
    real state_hz[1:STATES][CODES], state_amplitude_v[1:STATES][CODES];

    // State that a bench can read
    logic injecting;
    real  free_amplitude;
    real  filter_step;
    real  detuning;
    real  omega_lock;
    real  rho;
    real  margin;
    int   slips;
    real  phase;
    real  amplitude;
    real  det;
    real  held;
    logic locked;
    logic held_valid;
    logic ready;

    // Read the parameter file
    initial begin : read_parameters
        string path, line, name;
        int file, k, found, index, code_count, state;
        real value, frequency, level, ratio, q;
        bit [10:0] seen;
        bit code_seen[CODES];
        bit state_seen[1:STATES];
        int state_codes[1:STATES];

        ready = 1'b0;
        if (!$value$plusargs("model=%s", path))
            $fatal(1, "quadrupler_model: no +model=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "quadrupler_model: cannot read %s", path);

        seen = '0;
        code_count = 0;
        drift_states = 0;
        for (int s = 1; s <= STATES; s++) begin
            state_seen[s] = 1'b0;
            state_codes[s] = 0;
        end
        while ($fgets(line, file)) begin
            for (int i = 0; i < line.len(); i++)
                if (line[i] == "#") begin
                    line = line.substr(0, i - 1);
                    break;
                end
            if ($sscanf(line, "%s", name) != 1)
                continue;

            if (name == "code") begin
                found = $sscanf(line, "%s %d %f %f", name, k, frequency, level);
                if (found != 4 || k < 0 || k >= CODES || code_seen[k])
                    $fatal(1, "quadrupler_model: bad code line '%s'", line);
                tank_hz[k] = frequency;
                amplitude_v[k] = level;
                code_seen[k] = 1'b1;
                code_count++;
                continue;
            end

            // A drift state's injection ratio and Q, then its codes
            if (name == "state") begin
                found = $sscanf(line, "%s %d %f %f", name, state, ratio, q);
                if (found != 4 || state < 1 || state > STATES || state_seen[state] || state != drift_states + 1)
                    $fatal(1, "quadrupler_model: bad state line '%s'", line);
                state_ratio[state] = ratio;
                state_q[state] = q;
                state_seen[state] = 1'b1;
                drift_states = state;
                continue;
            end
            if (name == "state_code") begin
                found = $sscanf(line, "%s %d %d %f %f", name, state, k, frequency, level);
                if (found != 5 || state < 1 || state > drift_states || k != state_codes[state] || frequency <= 0 || level <= 0)
                    $fatal(1, "quadrupler_model: bad state code line '%s'", line);
                state_hz[state][k] = frequency;
                state_amplitude_v[state][k] = level;
                state_codes[state]++;
                continue;
            end

            if ($sscanf(line, "%s %f", name, value) != 2)
                $fatal(1, "quadrupler_model: bad line '%s'", line);
            index = 0;
            if (name == "reference_hz") reference_hz = value;
            else if (name == "injection_ratio") begin index = 1; injection_ratio = value; end
            else if (name == "tank_q") begin index = 2; tank_q = value; end
            else if (name == "detector_gain") begin index = 3; detector_gain = value; end
            else if (name == "detector_level_v") begin index = 4; detector_level_v = value; end
            else if (name == "detector_tau_s") begin index = 5; detector_tau_s = value; end
            else if (name == "offset_v") begin index = 6; offset_v = value; end
            else if (name == "threshold_rise_v") begin index = 7; threshold_rise_v = value; end
            else if (name == "threshold_fall_v") begin index = 8; threshold_fall_v = value; end
            else if (name == "swap_rise_share") begin index = 9; swap_rise_share = value; end
            else if (name == "swap_fall_share") begin index = 10; swap_fall_share = value; end
            else $fatal(1, "quadrupler_model: unknown parameter %s", name);
            if (seen[index])
                $fatal(1, "quadrupler_model: %s given twice", name);
            seen[index] = 1'b1;
        end
        $fclose(file);

        if (!(&seen) || code_count != CODES)
            $fatal(1, "quadrupler_model: %0d of 11 parameters and %0d of %0d codes in %s",
                   $countones(seen), code_count, CODES, path);
        if (tank_q <= 0 || detector_tau_s <= 0)
            $fatal(1, "quadrupler_model: tank_q and detector_tau_s must be positive");
        for (int s = 1; s <= drift_states; s++)
            if (state_codes[s] != CODES || state_q[s] <= 0 || state_ratio[s] <= 0)
                $fatal(1, "quadrupler_model: drift state %0d has %0d of %0d codes or no positive ratio and Q",
                       s, state_codes[s], CODES);

        phase = 0.0;
        slips = 0;
        filter_step = STEP_S / detector_tau_s;
        det = detector_level_v + detector_gain * amplitude_v[0];
        held = det;
        held_valid = 1'b1;
        ready = 1'b1;
    end

    // A state's figures; state 0 is the file's main part
    function automatic real state_tank(input int state, input int k);
        return state == 0 ? tank_hz[k] : state_hz[state][k];
    endfunction

    function automatic real state_amplitude(input int state, input int k);
        return state == 0 ? amplitude_v[k] : state_amplitude_v[state][k];
    endfunction

    function automatic real state_rho(input int state);
        return state == 0 ? injection_ratio : state_ratio[state];
    endfunction

    function automatic real state_quality(input int state);
        return state == 0 ? tank_q : state_q[state];
    endfunction

    // Detuning, lock range and free-running amplitude of the code. drift moves the tank linearly from state
    // floor(drift) to the next one, so 1.5 lies halfway between states 1 and 2.
    always @(code or ready or drift) if (ready) begin : tank
        real tank, quality, fraction;
        int  below, above;
        if (!(drift >= 0.0 && drift <= drift_states))
            $fatal(1, "quadrupler_model: drift %f outside the file's %0d states", drift, drift_states);
        below = $floor(drift);
        above = below < drift_states ? below + 1 : below;
        fraction = drift - below;
        tank = (1.0 - fraction) * state_tank(below, code) + fraction * state_tank(above, code);
        rho = (1.0 - fraction) * state_rho(below) + fraction * state_rho(above);
        quality = (1.0 - fraction) * state_quality(below) + fraction * state_quality(above);
        injecting = reference_hz > 0;
        detuning = injecting ? 2.0 * PI * (2.0 * reference_hz - tank) : 0.0;
        omega_lock = injecting ? 2.0 * PI * tank * rho / (2.0 * quality) : 0.0;
        margin = injecting ? 1.0 - (detuning < 0 ? -detuning : detuning) / omega_lock : 0.0;
        free_amplitude = (1.0 - fraction) * state_amplitude(below, code) + fraction * state_amplitude(above, code);
    end

    // Locked by Adler's condition |detuning| < omega_lock, under which the phase stops slipping
    assign locked = injecting && (detuning < omega_lock) && (-detuning < omega_lock);

    // Step the analog state
    always #(STEP_NS) if (ready) begin

        // Adler's equation
        if (injecting) begin
            phase = phase + STEP_S * (detuning - omega_lock * $sin(phase));
            if (phase > PI) begin
                phase = phase - 2.0 * PI;
                slips++;
            end
            if (phase < -PI) begin
                phase = phase + 2.0 * PI;
                slips++;
            end
        end

        // Tank amplitude, which beats at the slip rate out of lock
        amplitude = injecting ? free_amplitude * (1.0 + rho * $cos(phase)) : free_amplitude;

        // Detector and its first-order filter
        det = det + (detector_level_v + detector_gain * amplitude - det) * filter_step;

        // Hold capacitor, which follows det while sample is high
        if (sample)
            held = det;
    end

    // Hold the sample on sample's fall; a raised shift spoils it
    always @(negedge sample) begin
        held = det;
        held_valid = (shift === 1'b0);
    end

    always @(posedge sample)
        held_valid = 1'b1;

    // Each swap edge pulls the hold node a share of the way to det, a rising edge further than a falling one. The
    // hold node is the held sample moved by the shift capacitors, and the pull sees it as it was before a shift edge
    // of the same clock, because shift reaches the capacitors through two inverters. The shares come from the block
    // run swap_edges of the calibration bench at the same corner.
    logic last_swap, last_shift;
    always @(swap or shift) begin : swap_pull
        real node;
        if (ready && swap !== last_swap && (swap === 1'b0 || swap === 1'b1) && (last_swap === 1'b0 || last_swap === 1'b1)) begin
            node = held + (last_shift === 1'b1 ? threshold_rise_v : -threshold_fall_v);
            held = held + (swap ? swap_rise_share : swap_fall_share) * (det - node);
        end
        last_swap = swap;
        last_shift = shift;
    end

    // Comparator, which decides on strobe's rise after a settling time
    logic spoiled;
    always @(posedge strobe) begin : comparator
        real  margin;
        logic result;
        margin = det - held - (shift ? threshold_rise_v : -threshold_fall_v);
        result = margin > (swap ? -offset_v : offset_v);
        spoiled = sample !== 1'b0 || !held_valid || (^{swap, shift}) === 1'bx;
        decision = 1'bx;
        #(SETTLE_NS) decision = spoiled ? 1'bx : result;
    end

    // Shift or swap changing while the latch decides spoils the decision
    always @(swap or shift)
        if (strobe) begin
            spoiled = 1'b1;
            decision = 1'bx;
        end

endmodule
