// Calibration of the bank code
module cal_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       decision,
    output logic [5:0] code,
    output logic       sample,
    output logic       strobe,
    output logic       swap,
    output logic       shift,
    output logic       done,
    output logic       no_peak
);

    localparam logic [5:0] DWELL_CYCLES = 6'd63;
    localparam logic [5:0] SAMPLE_CYCLES = 6'd4;
    localparam logic [5:0] LAST_LOWER = 6'd59;
    localparam logic [5:0] TOP = 6'd63;

    typedef enum logic [2:0] {IDLE, DWELL, SAMPLE, MOVE, COMPARE, FINISHED} state_t;

    state_t     state;
    logic [5:0] count;
    logic       upper;
    logic [5:0] lower_code;
    logic [1:0] strobe_index;
    logic [1:0] strobe_phase;
    logic [3:0] votes;
    logic       have_rise;
    logic [5:0] rise_code;
    logic       have_early_fall;
    logic [5:0] early_fall_code;
    logic [2:0] start_sync;

    // Synchronise start and find its rising edge
    logic begin_run;
    assign begin_run = start_sync[1] & ~start_sync[2];

    // Outcome of the four strobes, the first two at shift high
    logic rise_votes, fall_votes, rise, fall;
    assign rise_votes = votes[0] & votes[1];
    assign fall_votes = ~votes[2] & ~votes[3];
    assign rise = rise_votes & ~fall_votes;
    assign fall = fall_votes & ~rise_votes;

    // Decision read a clock after each strobe
    logic reading;
    assign reading = (state == COMPARE) && (strobe_phase == 2'd1);

    // Shift high for the first two strobes, and swap high for the first and the last. Each swap edge pulls the held
    // sample towards det, so swap stays high between comparisons and changes twice in each: it falls at shift high,
    // where a falling edge pulls least, and rises at shift low, where the fall's strobes see almost no pull.
    logic [1:0] next_index;
    assign next_index = strobe_index + 2'd1;

    // A fall ends the search only after a rise. At the top codes the free-running amplitude can fall by more than the
    // fall threshold over four codes when hot at a low digital supply, so a fall before any rise is kept and the
    // search goes on. If no rise follows, the first such fall marks a bump above code 0.
    logic [5:0] latest_rise, latest_early_fall;
    assign latest_rise = rise ? code : rise_code;
    assign latest_early_fall = have_early_fall ? early_fall_code : lower_code;

    // End codes in 7 bits. A search that reaches code 63 after a rise has missed the bump's fall, which can stay under
    // the fall threshold and the offset where the lock edge lies between compared codes. It ends two codes past the
    // last rise, where a fall at the next pair would have put it, and not halfway to code 63.
    logic [6:0] fall_sum, rise_sum, early_sum;
    assign fall_sum = {1'b0, rise_code} + {1'b0, lower_code};
    assign rise_sum = {1'b0, latest_rise} + 7'd2;
    assign early_sum = {1'b0, latest_early_fall};

    logic [5:0] fall_midpoint, past_rise, early_midpoint;
    assign fall_midpoint = 6'(fall_sum >> 1);
    assign past_rise = rise_sum[6] ? TOP : rise_sum[5:0];
    assign early_midpoint = 6'(early_sum >> 1);

    // Sequence the comparisons
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            count <= '0;
            upper <= 1'b0;
            lower_code <= '0;
            strobe_index <= '0;
            strobe_phase <= '0;
            votes <= '0;
            have_rise <= 1'b0;
            rise_code <= '0;
            have_early_fall <= 1'b0;
            early_fall_code <= '0;
            start_sync <= '0;
            code <= '0;
            sample <= 1'b0;
            strobe <= 1'b0;
            swap <= 1'b0;
            shift <= 1'b0;
            done <= 1'b0;
            no_peak <= 1'b0;
        end else begin
            start_sync <= {start_sync[1:0], start};

            if (begin_run) begin
                state <= DWELL;
                count <= '0;
                upper <= 1'b0;
                have_rise <= 1'b0;
                have_early_fall <= 1'b0;
                code <= '0;
                sample <= 1'b0;
                strobe <= 1'b0;
                swap <= 1'b1;
                shift <= 1'b0;
                done <= 1'b0;
                no_peak <= 1'b0;
            end else begin
                case (state)
                    IDLE, FINISHED: ;

                    // Let det settle, then sample it or compare against the sample
                    DWELL: begin
                        if (count == DWELL_CYCLES) begin
                            count <= '0;
                            if (upper) begin
                                state <= COMPARE;
                                strobe_index <= 2'd0;
                                strobe_phase <= 2'd0;
                                shift <= 1'b1;
                            end else begin
                                state <= SAMPLE;
                            end
                        end else begin
                            count <= count + 6'd1;
                        end
                    end

                    // Hold the sample, then move one clock after its fall
                    SAMPLE: begin
                        if (count == SAMPLE_CYCLES) begin
                            sample <= 1'b0;
                            state <= MOVE;
                        end else begin
                            sample <= 1'b1;
                            count <= count + 6'd1;
                        end
                    end

                    MOVE: begin
                        lower_code <= code;
                        code <= (code == LAST_LOWER) ? TOP : code + 6'd4;
                        upper <= 1'b1;
                        count <= '0;
                        state <= DWELL;
                    end

                    // Strobe, read a clock later, then change shift and swap a clock before the next strobe
                    COMPARE: begin
                        if (reading)
                            votes[strobe_index] <= decision;

                        case (strobe_phase)
                            2'd0: begin
                                strobe <= 1'b1;
                                strobe_phase <= 2'd1;
                            end
                            2'd1: begin
                                strobe <= 1'b0;
                                strobe_phase <= 2'd2;
                            end
                            default: begin
                                strobe_phase <= 2'd0;
                                strobe_index <= next_index;
                                if (strobe_index != 2'd3) begin
                                    shift <= ~next_index[1];
                                    swap <= &next_index;
                                end else begin
                                    upper <= 1'b0;
                                    count <= '0;
                                    if (rise) begin
                                        have_rise <= 1'b1;
                                        rise_code <= code;
                                    end
                                    if (fall && !have_rise && !have_early_fall) begin
                                        have_early_fall <= 1'b1;
                                        early_fall_code <= lower_code;
                                    end

                                    // End on a fall after a rise, at code 63, or go on to the next pair
                                    if (fall && have_rise) begin
                                        state <= FINISHED;
                                        code <= fall_midpoint;
                                        swap <= 1'b0;
                                        done <= 1'b1;
                                    end else if (code == TOP) begin
                                        state <= FINISHED;
                                        if (have_rise | rise)
                                            code <= past_rise;
                                        else if (have_early_fall | fall)
                                            code <= early_midpoint;
                                        else
                                            code <= TOP;
                                        swap <= 1'b0;
                                        no_peak <= ~(have_rise | rise | have_early_fall | fall);
                                        done <= 1'b1;
                                    end else if (code == LAST_LOWER + 6'd1) begin
                                        state <= DWELL;
                                        code <= LAST_LOWER;
                                    end else begin
                                        state <= SAMPLE;
                                    end
                                end
                            end
                        endcase
                    end

                    default: state <= IDLE;
                endcase
            end
        end
    end

endmodule
