// Calibration of the model by the logic
`timescale 1ns/1ps

module cal_tb;

    localparam real PERIOD_NS = 10.0;
    localparam real READ_NS = 8.0;
    localparam real EPSILON_NS = 0.001;
    localparam int RESET_CLOCKS = 4;
    localparam int HOLD_CLOCKS = 16;
    localparam real DRIFT_SETTLE_NS = 50.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       start = 1'b0;
    logic       decision;
    logic [5:0] code;
    logic       sample, strobe, swap, shift, done, no_peak;
    real        drift = 0.0;

    cal_logic dut (.*);

    // The logic's outputs reach the model 50 ps after the clock edge, as from a register
    logic [5:0] code_pin;
    logic       sample_pin, strobe_pin, swap_pin, shift_pin;
    assign #0.05 {code_pin, sample_pin, strobe_pin, swap_pin, shift_pin} = {code, sample, strobe, swap, shift};

    quadrupler_model model (
        .code(code_pin), .sample(sample_pin), .strobe(strobe_pin), .swap(swap_pin), .shift(shift_pin),
        .drift(drift), .decision(decision)
    );

    always #(PERIOD_NS / 2) clk = ~clk;

    // Timing rules of the logic
    int  timing_errors = 0;
    int  unknown_outputs = 0;
    real strobe_rise_ns = -1e9;
    logic [10:0] unknown_bits = '0;

    task automatic timing_error(input string what);
        timing_errors++;
        if (timing_errors <= 10)
            $display("# timing error at %0.3f ns: %s", $realtime, what);
    endtask

    // Compare the controls between falling clock edges, since the logic moves them on rising ones
    logic [3:0] controls, last_controls = '0;
    assign controls = {sample, strobe, swap, shift};

    always @(negedge clk) if (rst_n) begin
        if (controls[1:0] != last_controls[1:0] && (controls[3:2] != 2'b00 || last_controls[3:2] != 2'b00))
            timing_error("shift or swap changed while strobe or sample was high");
        if (strobe && !last_controls[2] && controls[1:0] != last_controls[1:0])
            timing_error("strobe rose on the edge that changed shift or swap");
        if (strobe && sample)
            timing_error("strobe was high while sample was high");
        if (strobe && !last_controls[2] && last_controls[3])
            timing_error("strobe rose within a clock of sample's fall");
        if (sample && shift)
            timing_error("shift was high while sample was high");
        last_controls = controls;
    end

    always @(posedge strobe) strobe_rise_ns = $realtime;

    always @(posedge clk) if (dut.reading) begin
        if ($realtime - strobe_rise_ns < READ_NS - EPSILON_NS)
            timing_error("decision read within 8 ns of the strobe");
        if (!strobe)
            timing_error("decision read with no strobe before it");
        if (decision !== 1'b0 && decision !== 1'b1)
            timing_error("decision read while unknown");
    end

    // Count output bits that are ever unknown once reset is asserted
    logic [10:0] outputs;
    assign outputs = {code, sample, strobe, swap, shift, done, no_peak};

    always @(negedge clk) if ($realtime > PERIOD_NS)
        for (int i = 0; i < 11; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                unknown_bits[i] = 1'b1;

    // The bench's own reading of each comparison
    int   comparisons = 0;
    int   rises = 0;
    int   falls = 0;
    int   last_rise = -1;
    int   first_fall = -1;
    int   lower_code = -1;
    logic [3:0] votes;

    always @(negedge sample) lower_code = code;

    always @(negedge strobe) if (rst_n) begin
        votes[{~shift, swap}] = decision;
        if (!shift && swap) begin
            comparisons++;
            if (votes[0] && votes[1]) begin
                rises++;
                last_rise = code;
            end
            if (!votes[2] && !votes[3]) begin
                falls++;
                if (first_fall < 0)
                    first_fall = lower_code;
            end
        end
    end

    // Trace for plots
    int trace = 0;
    string trace_path;
    initial
        if ($value$plusargs("trace=%s", trace_path)) begin
            trace = $fopen(trace_path, "w");
            if (trace == 0)
                $fatal(1, "cannot write %s", trace_path);
            $fdisplay(trace, "# time_ns code det_v held_v decision locked");
        end

    always @(posedge clk) if (trace != 0)
        $fdisplay(trace, "%0.1f %0d %0.6f %0.6f %b %b", $realtime, code, model.det, model.held, decision, model.locked);

    // Watch the lock while the tank drifts
    logic drifting = 1'b0;
    real  drift_margin;
    real  unlocked_ns = 0.0;
    real  unlock_start_ns;
    real  state_margin[0:8];
    int   slips_before;

    always @(model.margin) if (drifting && model.margin < drift_margin)
        drift_margin = model.margin;

    always @(negedge model.locked) if (drifting)
        unlock_start_ns = $realtime;

    always @(posedge model.locked) if (drifting)
        unlocked_ns += $realtime - unlock_start_ns;

    // Move the tank through each drift state in turn, in small steps, each slow against the lock's settling
    task automatic drift_loop(input int states, input int steps);
        drifting = 1'b1;
        slips_before = model.slips;
        if (!model.locked)
            unlock_start_ns = $realtime;
        state_margin[0] = model.margin;
        drift_margin = model.margin;
        for (int leg = 1; leg <= states; leg++) begin
            for (int k = 1; k <= steps; k++)
                #1 drift = leg - 1 + real'(k) / steps;
            #(DRIFT_SETTLE_NS);
            state_margin[leg] = model.margin;
        end
        if (!model.locked)
            unlocked_ns += $realtime - unlock_start_ns;
        drifting = 1'b0;
    endtask

    // Reset, start and wait for done
    int  max_clocks = 4000;
    int  drift_steps = 0;
    logic locked_at_end;
    real det_end_v;
    int  clocks = 0;
    int  end_errors = 0;
    int  restart_errors = 0;
    real start_ns, done_ns;
    logic [5:0] end_code;

    initial begin
        void'($value$plusargs("clocks=%d", max_clocks));
        void'($value$plusargs("drift_steps=%d", drift_steps));
        // Assert reset after power-up, so that its falling edge resets the logic at once
        #1 rst_n = 1'b0;

        // Raise start during reset, or after it
        if ($test$plusargs("start_in_reset"))
            #(PERIOD_NS / 4) start = 1'b1;
        repeat (RESET_CLOCKS) @(posedge clk);
        #(PERIOD_NS / 4) rst_n = 1'b1;
        start_ns = $realtime;
        if (!start) begin
            repeat (2) @(posedge clk);
            #(PERIOD_NS / 4) start = 1'b1;
            start_ns = $realtime;
        end

        while (done !== 1'b1 && clocks < max_clocks) begin
            @(posedge clk);
            clocks++;
        end
        done_ns = $realtime;
        end_code = code;

        // Code holds and the controls stay low after done
        repeat (HOLD_CLOCKS) begin
            @(negedge clk);
            if (code !== end_code || done !== 1'b1 || {sample, strobe, swap, shift} !== 4'b0)
                end_errors++;
        end

        // Start again and expect the same end from code 0
        if ($test$plusargs("restart")) begin
            #(PERIOD_NS / 4) start = 1'b0;
            repeat (4) @(posedge clk);
            #(PERIOD_NS / 4) start = 1'b1;
            repeat (4) @(posedge clk);
            if (code !== 6'd0 || done !== 1'b0)
                restart_errors++;
            clocks = 0;
            while (done !== 1'b1 && clocks < max_clocks) begin
                @(posedge clk);
                clocks++;
            end
            if (code !== end_code)
                restart_errors++;
        end

        // Drift the calibrated part with its code held
        locked_at_end = model.locked;
        det_end_v = model.det;
        if (drift_steps > 0)
            drift_loop(model.drift_states, drift_steps);

        unknown_outputs = $countones(unknown_bits);
        $display("finished = %0d", done === 1'b1);
        $display("end_code = %0d", end_code);
        $display("done = %b", done);
        $display("no_peak = %b", no_peak);
        $display("locked = %b", locked_at_end);
        $display("last_rise = %0d", last_rise);
        $display("first_fall = %0d", first_fall);
        $display("rises = %0d", rises);
        $display("falls = %0d", falls);
        $display("comparisons = %0d", comparisons);
        $display("calibration_us = %0.4f", (done_ns - start_ns) / 1000.0);
        $display("timing_errors = %0d", timing_errors);
        $display("end_errors = %0d", end_errors);
        $display("restart_errors = %0d", restart_errors);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("det_end_v = %0.6f", det_end_v);
        if (drift_steps > 0) begin
            $display("drift_states = %0d", model.drift_states);
            for (int state = 0; state <= model.drift_states; state++)
                $display("margin_state_%0d = %0.5f", state, state_margin[state]);
            $display("drift_margin = %0.5f", drift_margin);
            $display("drift_unlocked_ns = %0.3f", unlocked_ns);
            $display("drift_slips = %0d", model.slips - slips_before);
        end
        if (trace != 0)
            $fclose(trace);
        $finish;
    end

endmodule
