// -----------------------------------------------------------------------------
// bit_train.sv   training engine of one bit
// -----------------------------------------------------------------------------
// A flagged search puts back the code it started from, which is the reset
// code unless the host loaded another before training.

module bit_train (
    input  logic        clk,
    input  logic        rst_n,

    // command
    input  logic [2:0]  cmd,
    input  logic        go,
    input  logic        cancel,
    output logic        done,
    output logic        passed,

    // settings
    input  logic [7:0]  settle,
    input  logic [7:0]  trim_words,
    input  logic [7:0]  vref_dwell,
    input  logic [7:0]  vref_dac_step,
    input  logic [5:0]  vref_low_limit,
    input  logic [5:0]  vref_high_limit,
    input  logic [3:0]  lag,

    // checker and data
    input  logic        win_done,
    input  logic        win_pass,
    output logic        win_start,
    input  logic [15:0] raw,

    // timing word
    input  logic        slew_idle,
    input  logic [13:0] rx_delay,
    output logic        rx_we,
    output logic [13:0] rx_value,

    // VREF and residue
    input  logic [5:0]  vref,
    output logic        vref_we,
    output logic [5:0]  vref_value,
    output logic        residue_we,
    output logic [7:0]  residue_value,

    // slicer trims, the even and odd slicer of one select searched together
    output logic        trial,
    output logic [7:0]  trial_even,
    output logic [7:0]  trial_odd,
    output logic        trim_we,
    output logic [7:0]  trim_even,
    output logic [7:0]  trim_odd,
    output logic        trim_flag,

    // results
    output logic [13:0] fail_to_pass,
    output logic [13:0] pass_to_fail,
    output logic [5:0]  vref_low,
    output logic [5:0]  vref_high,
    output logic [7:0]  flags
);

    // -------------------------------------------------------------------------
    // Commands, states and flags
    // -------------------------------------------------------------------------
    localparam logic [2:0] CMD_TRIM  = 3'd1;
    localparam logic [2:0] CMD_PHASE = 3'd2;
    localparam logic [2:0] CMD_VREF  = 3'd3;
    localparam logic [2:0] CMD_MOVE  = 3'd4;
    localparam logic [2:0] CMD_CHECK = 3'd5;

    localparam logic [3:0] IDLE       = 4'd0;
    localparam logic [3:0] TRIM_SET   = 4'd1;
    localparam logic [3:0] TRIM_COUNT = 4'd2;
    localparam logic [3:0] TRIM_END   = 4'd3;
    localparam logic [3:0] MEASURE    = 4'd4;
    localparam logic [3:0] WINDOW     = 4'd5;
    localparam logic [3:0] PHASE_NEXT = 4'd6;
    localparam logic [3:0] VREF_NEXT  = 4'd7;
    localparam logic [3:0] SETTLE     = 4'd8;
    localparam logic [3:0] FINISHED   = 4'd9;
    localparam logic [3:0] PHASE_CENTRE  = 4'd10;
    localparam logic [3:0] PHASE_RESTORE = 4'd11;

    localparam logic [1:0] SEEK_FAIL = 2'd0;
    localparam logic [1:0] SEEK_PASS = 2'd1;
    localparam logic [1:0] IN_EYE    = 2'd2;

    localparam logic [1:0] VREF_FIRST = 2'd0;
    localparam logic [1:0] VREF_DOWN  = 2'd1;
    localparam logic [1:0] VREF_UP    = 2'd2;
    localparam logic [1:0] VREF_DONE  = 2'd3;

    // flag bits
    localparam int F_NO_PASS   = 0;
    localparam int F_NARROW    = 1;
    localparam int F_WIDE      = 2;
    localparam int F_NO_EDGE   = 3;
    localparam int F_VREF_FAIL = 4;
    localparam int F_VREF_END  = 5;
    localparam int F_MOVE      = 6;
    localparam int F_ABORT     = 7;

    // read-phase rule
    localparam int MIN_PASSES  = 16;
    localparam int GROUP       = 6;
    localparam int GROUP_FAILS = 4;
    localparam int MIN_EYE     = 26;
    localparam int MAX_EYE     = 128;
    localparam int SEEK_LIMIT  = 384;

    // words between a settled code and the first word sampled with it
    localparam logic [7:0] PIPE = 8'd4;

    logic [3:0]  state;
    logic [2:0]  command;
    logic [7:0]  wait_left;
    logic        wait_slew;

    // -------------------------------------------------------------------------
    // Trim search state
    // -------------------------------------------------------------------------
    logic [7:0]  sar_even, sar_odd, trial_bit;
    logic [10:0] ones_even, ones_odd;
    logic [7:0]  words_left;
    logic [3:0]  even_ones, odd_ones;
    logic [10:0] half_count;
    logic [7:0]  keep_even, keep_odd;

    assign even_ones = 4'($countones(raw & 16'h5555));
    assign odd_ones  = 4'($countones(raw & 16'haaaa));

    // ones above half of the decisions mean the threshold is still too low
    assign half_count = {1'b0, trim_words, 2'b00};
    assign keep_even  = (ones_even > half_count) ? trial_bit : 8'd0;
    assign keep_odd   = (ones_odd  > half_count) ? trial_bit : 8'd0;

    // -------------------------------------------------------------------------
    // Phase sweep state
    // -------------------------------------------------------------------------
    logic [1:0]  phase_mode;
    logic [13:0] start_delay, code;
    logic [8:0]  searched;
    logic [7:0]  since, passes;
    logic [4:0]  recent_fails;
    logic [5:0]  group_now;
    logic [2:0]  group_fails;
    logic [7:0]  passes_now, passes_before;
    logic [13:0] width;

    assign group_now = {recent_fails[4:0], !win_pass};

    assign group_fails = 3'($countones(group_now));

    assign passes_now    = passes + 8'(win_pass);
    assign passes_before = passes_now - (8'(GROUP) - 8'(group_fails));
    assign width         = pass_to_fail - fail_to_pass;

    // A wall is the first code of the first group of six codes with four
    // fails, after at least 16 passing codes. A group that comes sooner means
    // the first pass was a lucky one.
    logic group_full, wall, early_group, too_wide, out_of_reach, fresh_eye;

    assign group_full   = phase_mode == IN_EYE && since + 8'd1 >= 8'(GROUP)
                          && group_fails >= 3'(GROUP_FAILS);
    assign wall         = group_full && passes_before >= 8'(MIN_PASSES);
    assign early_group  = group_full && !wall;
    assign too_wide     = phase_mode == IN_EYE && !group_full && since > 8'(MAX_EYE + GROUP);
    assign out_of_reach = searched >= 9'(SEEK_LIMIT) || code == 14'h3fff;
    assign fresh_eye    = win_pass && (phase_mode == SEEK_PASS || early_group);

    // -------------------------------------------------------------------------
    // VREF sweep state
    // -------------------------------------------------------------------------
    logic [1:0] vref_mode;
    logic [5:0] vref_start;
    logic [6:0] vref_sum;

    assign vref_sum = {1'b0, vref_low} + {1'b0, vref_high};

    // -------------------------------------------------------------------------
    // Engine
    // -------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= IDLE;
            command       <= '0;
            done          <= 1'b0;
            passed        <= 1'b0;
            wait_left     <= '0;
            wait_slew     <= 1'b0;
            win_start     <= 1'b0;
            rx_we         <= 1'b0;
            rx_value      <= '0;
            vref_we       <= 1'b0;
            vref_value    <= '0;
            residue_we    <= 1'b0;
            residue_value <= '0;
            trial         <= 1'b0;
            trial_even    <= '0;
            trial_odd     <= '0;
            trim_we       <= 1'b0;
            trim_even     <= '0;
            trim_odd      <= '0;
            trim_flag     <= 1'b0;
            sar_even      <= '0;
            sar_odd       <= '0;
            trial_bit     <= '0;
            ones_even     <= '0;
            ones_odd      <= '0;
            words_left    <= '0;
            phase_mode    <= SEEK_FAIL;
            start_delay   <= '0;
            code          <= '0;
            searched      <= '0;
            since         <= '0;
            passes        <= '0;
            recent_fails  <= '0;
            fail_to_pass  <= '0;
            pass_to_fail  <= '0;
            vref_mode     <= VREF_FIRST;
            vref_start    <= '0;
            vref_low      <= '0;
            vref_high     <= '0;
            flags         <= '0;
        end else begin
            win_start  <= 1'b0;
            rx_we      <= 1'b0;
            vref_we    <= 1'b0;
            residue_we <= 1'b0;
            trim_we    <= 1'b0;

            if (go) begin
                // new command
                command <= cmd;
                done    <= 1'b0;
                passed  <= 1'b0;
                case (cmd)
                    CMD_TRIM: begin
                        sar_even  <= '0;
                        sar_odd   <= '0;
                        trial_bit <= 8'h80;
                        trim_flag <= 1'b0;
                        state     <= TRIM_SET;
                    end
                    CMD_PHASE: begin
                        flags[F_NO_PASS] <= 1'b0;
                        flags[F_NARROW]  <= 1'b0;
                        flags[F_WIDE]    <= 1'b0;
                        flags[F_NO_EDGE] <= 1'b0;
                        flags[F_ABORT]   <= 1'b0;
                        start_delay  <= rx_delay;
                        code         <= rx_delay;
                        phase_mode   <= SEEK_FAIL;
                        searched     <= '0;
                        fail_to_pass <= '0;
                        pass_to_fail <= '0;
                        wait_slew    <= 1'b1;
                        wait_left    <= PIPE;
                        state        <= MEASURE;
                    end
                    CMD_VREF: begin
                        flags[F_VREF_FAIL] <= 1'b0;
                        flags[F_VREF_END]  <= 1'b0;
                        vref_start <= vref;
                        vref_value <= vref;
                        vref_low   <= vref;
                        vref_high  <= vref;
                        vref_mode  <= VREF_FIRST;
                        residue_we    <= 1'b1;
                        residue_value <= '0;
                        wait_slew  <= 1'b0;
                        wait_left  <= vref_dwell + PIPE;
                        state      <= MEASURE;
                    end
                    CMD_MOVE: begin
                        // one UI later a round, with carry
                        flags[F_MOVE] <= 1'b0;
                        if (lag != 4'd0 && rx_delay > 14'd16383 - 14'd128) begin
                            flags[F_MOVE] <= 1'b1;
                        end else if (lag != 4'd0) begin
                            rx_we    <= 1'b1;
                            rx_value <= rx_delay + 14'd128;
                        end
                        wait_left <= 8'd2;
                        state     <= SETTLE;
                    end
                    CMD_CHECK: begin
                        wait_slew <= 1'b1;
                        wait_left <= PIPE;
                        state     <= MEASURE;
                    end
                    default: state <= FINISHED;
                endcase

            end else if (cancel && state != IDLE && state != FINISHED) begin
                // time-out: put back the starting codes
                flags[F_ABORT] <= 1'b1;
                trial <= 1'b0;
                if (command == CMD_PHASE) begin
                    rx_we    <= 1'b1;
                    rx_value <= start_delay;
                end
                if (command == CMD_VREF) begin
                    vref_we    <= 1'b1;
                    vref_value <= vref_start;
                end
                state <= FINISHED;

            end else begin
                case (state)

                    // ---------------------------------------------------------
                    // Trim search, offset-binary SAR from the top bit
                    // ---------------------------------------------------------
                    TRIM_SET: begin
                        trial      <= 1'b1;
                        trial_even <= (sar_even | trial_bit) ^ 8'h80;
                        trial_odd  <= (sar_odd  | trial_bit) ^ 8'h80;
                        ones_even  <= '0;
                        ones_odd   <= '0;
                        words_left <= trim_words;
                        wait_left  <= settle + PIPE;
                        state      <= TRIM_COUNT;
                    end

                    TRIM_COUNT: begin
                        if (wait_left != '0) begin
                            wait_left <= wait_left - 8'd1;
                        end else if (words_left != '0) begin
                            ones_even  <= ones_even + 11'(even_ones);
                            ones_odd   <= ones_odd  + 11'(odd_ones);
                            words_left <= words_left - 8'd1;
                        end else begin
                            sar_even <= sar_even | keep_even;
                            sar_odd  <= sar_odd  | keep_odd;
                            if (trial_bit == 8'h01) begin
                                state <= TRIM_END;
                            end else begin
                                trial_bit <= trial_bit >> 1;
                                state     <= TRIM_SET;
                            end
                        end
                    end

                    TRIM_END: begin
                        // an end code means the offset is out of reach
                        trial   <= 1'b0;
                        trim_we <= 1'b1;
                        if (sar_even == 8'h00 || sar_even == 8'hff ||
                            sar_odd  == 8'h00 || sar_odd  == 8'hff)
                            trim_flag <= 1'b1;
                        trim_even <= (sar_even == 8'h00 || sar_even == 8'hff) ? 8'd0 : sar_even ^ 8'h80;
                        trim_odd  <= (sar_odd  == 8'h00 || sar_odd  == 8'hff) ? 8'd0 : sar_odd  ^ 8'h80;
                        state     <= FINISHED;
                    end

                    // ---------------------------------------------------------
                    // One checker window at the present codes
                    // ---------------------------------------------------------
                    MEASURE: begin
                        if (wait_slew && !slew_idle) begin
                            wait_left <= PIPE;
                        end else if (wait_left != '0) begin
                            wait_left <= wait_left - 8'd1;
                        end else begin
                            win_start <= 1'b1;
                            state     <= WINDOW;
                        end
                    end

                    WINDOW: begin
                        if (win_done) begin
                            case (command)
                                CMD_PHASE: state <= PHASE_NEXT;
                                CMD_VREF:  state <= VREF_NEXT;
                                default: begin
                                    passed <= win_pass;
                                    state  <= FINISHED;
                                end
                            endcase
                        end
                    end

                    // ---------------------------------------------------------
                    // Read phase: fail, fail-to-pass, pass-to-fail
                    // ---------------------------------------------------------
                    PHASE_NEXT: begin
                        if (wall) begin
                            pass_to_fail <= code - 14'(GROUP - 1);
                            state        <= PHASE_CENTRE;
                        end else if (too_wide) begin
                            flags[F_WIDE] <= 1'b1;
                            state         <= PHASE_RESTORE;
                        end else if (out_of_reach) begin
                            if (phase_mode == SEEK_PASS)
                                flags[F_NO_PASS] <= 1'b1;
                            else
                                flags[F_NO_EDGE] <= 1'b1;
                            state <= PHASE_RESTORE;
                        end else begin
                            case (phase_mode)
                                SEEK_FAIL: begin
                                    if (!win_pass)
                                        phase_mode <= SEEK_PASS;
                                end
                                SEEK_PASS: begin
                                    if (win_pass)
                                        phase_mode <= IN_EYE;
                                end
                                default: ;
                            endcase

                            // a pass opens a candidate eye, and so does the
                            // pass after a group that came too soon
                            if (fresh_eye) begin
                                fail_to_pass <= code;
                                since        <= 8'd1;
                                passes       <= 8'd1;
                                recent_fails <= '0;
                            end else if (phase_mode == IN_EYE) begin
                                since        <= since + 8'd1;
                                passes       <= passes_now;
                                recent_fails <= group_now[4:0];
                                if (early_group)
                                    phase_mode <= SEEK_PASS;
                            end

                            searched  <= searched + 9'd1;
                            code      <= code + 14'd1;
                            rx_we     <= 1'b1;
                            rx_value  <= code + 14'd1;
                            wait_slew <= 1'b1;
                            wait_left <= PIPE;
                            state     <= MEASURE;
                        end
                    end

                    PHASE_CENTRE: begin
                        // fail-to-pass plus half the eye, with carry
                        rx_we <= 1'b1;
                        if (width < 14'(MIN_EYE)) begin
                            flags[F_NARROW] <= 1'b1;
                            rx_value        <= start_delay;
                        end else if (width > 14'(MAX_EYE)) begin
                            flags[F_WIDE] <= 1'b1;
                            rx_value      <= start_delay;
                        end else begin
                            rx_value <= fail_to_pass + {1'b0, width[13:1]};
                        end
                        wait_left <= 8'd2;
                        state     <= SETTLE;
                    end

                    PHASE_RESTORE: begin
                        rx_we     <= 1'b1;
                        rx_value  <= start_delay;
                        wait_left <= 8'd2;
                        state     <= SETTLE;
                    end

                    // ---------------------------------------------------------
                    // VREF: down to a fail, then up to a fail
                    // ---------------------------------------------------------
                    VREF_NEXT: begin
                        wait_left <= vref_dwell + PIPE;
                        state     <= MEASURE;
                        case (vref_mode)
                            VREF_FIRST, VREF_DOWN: begin
                                if (vref_mode == VREF_FIRST && !win_pass) begin
                                    flags[F_VREF_FAIL] <= 1'b1;
                                    vref_we    <= 1'b1;
                                    vref_value <= vref_start;
                                    wait_left  <= vref_dwell;
                                    state      <= SETTLE;
                                end else if (!win_pass || vref_value == vref_low_limit) begin
                                    // range end still passing counts as the wall
                                    if (win_pass)
                                        flags[F_VREF_END] <= 1'b1;
                                    vref_low  <= win_pass ? vref_value : vref_value + 6'd1;
                                    vref_mode <= VREF_UP;
                                    if (vref_start == vref_high_limit) begin
                                        flags[F_VREF_END] <= 1'b1;
                                        vref_high <= vref_start;
                                        state     <= VREF_NEXT;
                                        vref_mode <= VREF_DONE;
                                    end else begin
                                        vref_we    <= 1'b1;
                                        vref_value <= vref_start + 6'd1;
                                        wait_left  <= {vref_dwell[6:0], 1'b0} + vref_dwell + PIPE;
                                    end
                                end else begin
                                    vref_mode  <= VREF_DOWN;
                                    vref_we    <= 1'b1;
                                    vref_value <= vref_value - 6'd1;
                                end
                            end
                            VREF_UP: begin
                                if (!win_pass || vref_value == vref_high_limit) begin
                                    if (win_pass)
                                        flags[F_VREF_END] <= 1'b1;
                                    vref_high <= win_pass ? vref_value : vref_value - 6'd1;
                                    vref_mode <= VREF_DONE;
                                    state     <= VREF_NEXT;
                                end else begin
                                    vref_we    <= 1'b1;
                                    vref_value <= vref_value + 6'd1;
                                end
                            end
                            default: begin
                                // middle of the passing range; an odd sum
                                // leaves half a code for the threshold DAC
                                vref_we       <= 1'b1;
                                vref_value    <= vref_sum[6:1];
                                residue_we    <= 1'b1;
                                residue_value <= vref_sum[0] ? 8'((vref_dac_step + 8'd1) >> 1) : 8'd0;
                                wait_left     <= vref_dwell;
                                state         <= SETTLE;
                            end
                        endcase
                    end

                    // ---------------------------------------------------------
                    // Wait for the last code to take effect
                    // ---------------------------------------------------------
                    SETTLE: begin
                        if (wait_left != '0)
                            wait_left <= wait_left - 8'd1;
                        else if (slew_idle)
                            state <= FINISHED;
                    end

                    FINISHED: begin
                        done  <= 1'b1;
                        state <= IDLE;
                    end

                    default: ;
                endcase
            end
        end
    end

endmodule
