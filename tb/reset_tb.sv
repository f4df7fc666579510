// Reset of the calibration logic with unknown and random inputs
`timescale 1ns/1ps

module reset_tb;

    localparam real PERIOD_NS = 10.0;
    localparam int RESET_CLOCKS = 5;
    localparam int MAX_CLOCKS = 4000;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       start;
    logic       decision;
    logic [5:0] code;
    logic       sample, strobe, swap, shift, done, no_peak;

    cal_logic dut (.*);

    always #(PERIOD_NS / 2) clk = ~clk;

    // Random decisions, a new one a strobe
    int seed = 1;
    logic random_inputs = 1'b0;
    always @(posedge strobe)
        if (random_inputs)
            decision <= #2 $random(seed) & 1;

    // Count output bits that are ever unknown while checking
    logic checking = 1'b0;
    logic [10:0] outputs, unknown_bits = '0;
    assign outputs = {code, sample, strobe, swap, shift, done, no_peak};

    always @(negedge clk or posedge clk) if (checking)
        for (int i = 0; i < 11; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                unknown_bits[i] = 1'b1;

    // Reset with the inputs of the given kind, then calibrate until done
    int runs = 0;
    int finished = 1;

    task automatic reset_and_run(input bit unknown);
        int clocks;
        rst_n = 1'b0;
        if (unknown) begin
            start = 1'bx;
            decision = 1'bx;
        end
        #1 checking = 1'b1;
        repeat (RESET_CLOCKS) begin
            @(posedge clk);
            if (!unknown) begin
                start = $random(seed) & 1;
                decision = $random(seed) & 1;
            end
        end
        #(PERIOD_NS / 4) rst_n = 1'b1;
        start = 1'b0;
        random_inputs = 1'b1;
        repeat (3) @(posedge clk);
        #(PERIOD_NS / 4) start = 1'b1;

        clocks = 0;
        while (done !== 1'b1 && clocks < MAX_CLOCKS) begin
            @(posedge clk);
            clocks++;
        end
        if (done !== 1'b1)
            finished = 0;
        repeat (4) @(posedge clk);
        runs++;
    endtask

    initial begin
        void'($value$plusargs("seed=%d", seed));
        #(PERIOD_NS / 5);

        // Unknown inputs through reset from power-up, then random ones through a reset in the middle of a run
        reset_and_run(1'b1);
        start = 1'b0;
        repeat (2) @(posedge clk);
        #(PERIOD_NS / 4) start = 1'b1;
        repeat (300) @(posedge clk);
        #(PERIOD_NS / 3) reset_and_run(1'b0);

        $display("finished = %0d", finished);
        $display("runs = %0d", runs);
        $display("unknown_outputs = %0d", $countones(unknown_bits));
        $finish;
    end

endmodule
