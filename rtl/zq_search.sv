// -----------------------------------------------------------------------------
// zq_search.sv   ZQ binary search with comparator swap
// -----------------------------------------------------------------------------
// Two six-step searches of the replica leg code, the comparator straight and
// then swapped, and the mean of the two. zq_comp inverts q with swap high, so
// q is inverted back here. A high q means the replica reads above 240 ohm and
// the trial bit is kept.

module zq_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       go,
    input  logic       cancel,
    input  logic [7:0] settle,
    input  logic       q,
    output logic       active,
    output logic [5:0] code,
    output logic       swap,
    output logic       strobe,
    output logic       done,
    output logic       result_we,
    output logic [5:0] result,
    output logic [5:0] straight,
    output logic [5:0] swapped,
    output logic       end_flag,
    output logic       stuck_flag
);

    localparam logic [5:0] RESET_CODE = 6'd32;

    // words from strobe to the sampled decision
    localparam logic [7:0] DECIDE = 8'd3;

    localparam logic [2:0] IDLE   = 3'd0;
    localparam logic [2:0] TRIAL  = 3'd1;
    localparam logic [2:0] SAMPLE = 3'd2;
    localparam logic [2:0] DECIDE_STATE = 3'd3;
    localparam logic [2:0] FINISH = 3'd4;

    logic [2:0] state;
    logic [5:0] sar, trial_bit;
    logic [7:0] wait_left;
    logic       seen_high, seen_low;
    logic [5:0] mean;

    assign mean = 6'((7'(straight) + 7'(swapped) + 7'd1) >> 1);

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            state      <= IDLE;
            active     <= 1'b0;
            code       <= RESET_CODE;
            swap       <= 1'b0;
            strobe     <= 1'b0;
            done       <= 1'b0;
            result_we  <= 1'b0;
            result     <= RESET_CODE;
            straight   <= '0;
            swapped    <= '0;
            end_flag   <= 1'b0;
            stuck_flag <= 1'b0;
            sar        <= '0;
            trial_bit  <= '0;
            wait_left  <= '0;
            seen_high  <= 1'b0;
            seen_low   <= 1'b0;
        end else begin
            strobe    <= 1'b0;
            result_we <= 1'b0;

            if (go) begin
                state      <= TRIAL;
                active     <= 1'b1;
                done       <= 1'b0;
                swap       <= 1'b0;
                sar        <= '0;
                trial_bit  <= 6'h20;
                seen_high  <= 1'b0;
                seen_low   <= 1'b0;
                end_flag   <= 1'b0;
                stuck_flag <= 1'b0;
            end else if (cancel && active) begin
                active <= 1'b0;
                swap   <= 1'b0;
                state  <= IDLE;
                done   <= 1'b1;
            end else begin
                case (state)
                    TRIAL: begin
                        code      <= sar | trial_bit;
                        wait_left <= settle;
                        state     <= SAMPLE;
                    end

                    SAMPLE: begin
                        if (wait_left != '0) begin
                            wait_left <= wait_left - 8'd1;
                        end else begin
                            strobe    <= 1'b1;
                            wait_left <= DECIDE;
                            state     <= DECIDE_STATE;
                        end
                    end

                    DECIDE_STATE: begin
                        if (wait_left != '0) begin
                            wait_left <= wait_left - 8'd1;
                        end else begin
                            seen_high <= seen_high | q;
                            seen_low  <= seen_low | !q;
                            if (q ^ swap)
                                sar <= sar | trial_bit;
                            if (trial_bit == 6'h01) begin
                                if (!swap) begin
                                    straight  <= sar | ((q ^ swap) ? trial_bit : 6'd0);
                                    swap      <= 1'b1;
                                    sar       <= '0;
                                    trial_bit <= 6'h20;
                                    state     <= TRIAL;
                                end else begin
                                    swapped <= sar | ((q ^ swap) ? trial_bit : 6'd0);
                                    state   <= FINISH;
                                end
                            end else begin
                                trial_bit <= trial_bit >> 1;
                                state     <= TRIAL;
                            end
                        end
                    end

                    FINISH: begin
                        // an end code or a comparator that never moved keeps
                        // the reset code
                        result_we <= 1'b1;
                        if (straight == 6'd0 || straight == 6'd63 ||
                            swapped  == 6'd0 || swapped  == 6'd63 ||
                            !(seen_high && seen_low)) begin
                            result     <= RESET_CODE;
                            end_flag   <= straight == 6'd0 || straight == 6'd63 ||
                                          swapped  == 6'd0 || swapped  == 6'd63;
                            stuck_flag <= !(seen_high && seen_low);
                        end else begin
                            result <= mean;
                        end
                        active <= 1'b0;
                        swap   <= 1'b0;
                        done   <= 1'b1;
                        state  <= IDLE;
                    end

                    default: ;
                endcase
            end
        end
    end

endmodule
