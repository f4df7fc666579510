// The model alone: det at two codes and the comparator between them
`timescale 1ns/1ps

module model_tb;

    localparam real MEAN_NS = 200.0;

    logic [5:0] code = '0;
    logic       sample = 1'b0, strobe = 1'b0, swap = 1'b0, shift = 1'b0;
    real        drift = 0.0;
    logic       decision;

    quadrupler_model model (.*);

    int   first = 0, second = 0;
    real  dwell_ns = 1000.0;
    logic [3:0] votes;
    logic unknown_while_settling, unknown_in_sample;

    // Strobe once with the given controls and return the decision a clock later
    task automatic decide(input logic shift_value, input logic swap_value, output logic result);
        shift = shift_value;
        swap = swap_value;
        #10 strobe = 1'b1;
        #1 unknown_while_settling = unknown_while_settling & (decision === 1'bx);
        #9 result = decision;
        strobe = 1'b0;
        #10;
    endtask

    // Mean, lowest and highest det over a window
    real det_sum, det_low, det_high;
    int  det_count;
    task automatic watch_det(input real span_ns);
        det_sum = 0.0;
        det_count = 0;
        det_low = 1e9;
        det_high = -1e9;
        repeat ($rtoi(span_ns / 0.1)) begin
            #0.1;
            det_sum += model.det;
            det_count++;
            if (model.det < det_low) det_low = model.det;
            if (model.det > det_high) det_high = model.det;
        end
    endtask

    initial begin
        void'($value$plusargs("first=%d", first));
        void'($value$plusargs("second=%d", second));
        void'($value$plusargs("dwell_ns=%f", dwell_ns));

        // Sample det at the first code, then settle at the second
        code = first;
        #1 sample = 1'b1;
        #(dwell_ns) sample = 1'b0;
        #10 code = second;
        #(dwell_ns - MEAN_NS);
        watch_det(MEAN_NS);

        $display("held_v = %0.7f", model.held);
        // Four decisions as the logic makes them
        unknown_while_settling = 1'b1;
        decide(1'b1, 1'b0, votes[0]);
        decide(1'b1, 1'b1, votes[1]);
        decide(1'b0, 1'b0, votes[2]);
        decide(1'b0, 1'b1, votes[3]);

        // A strobe while sample is high must give no decision
        shift = 1'b0;
        sample = 1'b1;
        #10 strobe = 1'b1;
        #10 unknown_in_sample = decision === 1'bx;
        strobe = 1'b0;
        sample = 1'b0;

        $display("finished = 1");
        $display("det_mean_v = %0.7f", det_sum / det_count);
        $display("det_low_v = %0.7f", det_low);
        $display("det_high_v = %0.7f", det_high);
        $display("locked = %b", model.locked);
        $display("decision_high_0 = %b", votes[0]);
        $display("decision_high_1 = %b", votes[1]);
        $display("decision_low_0 = %b", votes[2]);
        $display("decision_low_1 = %b", votes[3]);
        $display("unknown_while_settling = %b", unknown_while_settling);
        $display("unknown_in_sample = %b", unknown_in_sample);
        $finish;
    end

endmodule
