// -----------------------------------------------------------------------------
// dq_slice.sv   logic of one data bit
// -----------------------------------------------------------------------------
module dq_slice (
    input  logic        clk,
    input  logic        rst_n,

    // controller: a command for the selected slices, levels for all
    input  logic        select,
    input  logic [3:0]  command,
    input  logic [3:0]  address,
    input  logic [15:0] operand,
    input  logic        seq_sync,
    input  logic        seq_cal,
    input  logic        seq_sel_force,
    input  logic        seq_sel,
    input  logic        pattern15,
    input  logic        check_aligned,
    input  logic        hold_history,
    input  logic        tally,
    input  logic        error_clear,
    input  logic        dfe_enable,
    input  logic        term_enable,
    input  logic        tx_prbs,
    input  logic        slew,

    // to the controller
    output logic [15:0] read_data,
    output logic        win_pass,
    output logic        searching,
    output logic        pending,
    output logic        eye_ok,
    output logic        vref_walking,
    output logic        vref_down,

    // deser, serializer and core
    input  logic        rx_ck_div,
    input  logic [7:0]  rx_q,
    input  logic        tx_ck_div,
    output logic [7:0]  tx_d,
    output logic [15:0] rx_data,
    input  logic [15:0] tx_data,

    // analog pins of the bit, the mixer lines from phase_decode
    output logic [25:0] rx_mix,
    output logic [25:0] tx_mix,
    output logic [5:0]  vref,
    output logic [7:0]  dac_eh,
    output logic [7:0]  dac_el,
    output logic [7:0]  dac_oh,
    output logic [7:0]  dac_ol,
    output logic        sel_force,
    output logic        sel,
    output logic        cal,
    output logic        dfe_en,
    output logic        term_en,
    output logic        sync
);

    import dq_bus::*;

    localparam logic [5:0]  VREF_RESET    = 6'd27;
    localparam int          MIN_EYE       = 26;
    localparam int          MAX_EYE       = 128;

    // outcomes of the wall search
    localparam logic [1:0] WALL    = 2'd0;
    localparam logic [1:0] WIDE    = 2'd1;
    localparam logic [1:0] NO_PASS = 2'd2;

    // -------------------------------------------------------------------------
    // Controller inputs, registered at the slice's edge
    // -------------------------------------------------------------------------
    // The broadcast nets cross the byte from the controller's edge, so every
    // one of them meets a register here before any logic, but for the read
    // address, which meets only the read word's pick.
    logic        select_q, hold_q, tally_q, error_clear_q, prbs_q, slew_q;
    logic [3:0]  command_q, address_q;
    logic [15:0] operand_q;

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            select_q      <= 1'b0;
            command_q     <= NONE;
            address_q     <= '0;
            hold_q        <= 1'b0;
            tally_q       <= 1'b0;
            error_clear_q <= 1'b0;
            prbs_q        <= 1'b1;
            slew_q        <= 1'b0;
        end else begin
            select_q      <= select;
            command_q     <= command;
            address_q     <= address;
            hold_q        <= hold_history;
            tally_q       <= tally;
            error_clear_q <= error_clear;
            prbs_q        <= tx_prbs;
            slew_q        <= slew;
        end
    end

    always_ff @(posedge clk)
        operand_q <= operand;

    // -------------------------------------------------------------------------
    // Command decode
    // -------------------------------------------------------------------------
    logic [3:0] taken;
    logic       write, phase_start, judge, step, abort, trim_start, trim_decide;
    logic       trim_end, centre, move, vref_go, window_start, tally_clear;

    assign taken        = select_q ? command_q : NONE;
    assign write        = taken == WRITE;
    assign phase_start  = taken == PHASE_START;
    assign judge        = taken == JUDGE;
    assign step         = taken == STEP;
    assign abort        = taken == ABORT;
    assign trim_start   = taken == TRIM_START;
    assign trim_decide  = taken == TRIM_DECIDE;
    assign trim_end     = taken == TRIM_END;
    assign centre       = taken == CENTRE;
    assign move         = taken == MOVE;
    assign vref_go      = taken == VREF;
    assign window_start = taken == WINDOW;
    assign tally_clear  = taken == TALLY_CLEAR;

    // -------------------------------------------------------------------------
    // Read-phase walls
    // -------------------------------------------------------------------------
    logic [13:0] rx_target, tx_target, rx_delay, tx_delay;
    logic [1:0]  outcome;
    logic [8:0]  steps;
    logic [13:0] fail_to_pass, pass_to_fail, width;
    logic        rx_step;

    bit_walls walls (
        .clk(clk), .rst_n(rst_n), .start(phase_start), .judge(judge), .step(step),
        .cancel(abort), .search_limit(operand_q[0]), .win_pass(win_pass),
        .delay(rx_target), .searching(searching), .outcome(outcome), .steps(steps),
        .fail_to_pass(fail_to_pass), .pass_to_fail(pass_to_fail)
    );

    // the search steps target and mixer together by one code
    assign rx_step = step && searching;
    assign width   = pass_to_fail - fail_to_pass;

    // -------------------------------------------------------------------------
    // Timing words
    // -------------------------------------------------------------------------
    logic [13:0] rx_next, tx_next;
    logic        rx_pending, tx_pending;

    word_slew rx_slew (.target(rx_target), .delay(rx_delay), .next(rx_next), .pending(rx_pending));
    word_slew tx_slew (.target(tx_target), .delay(tx_delay), .next(tx_next), .pending(tx_pending));

    // only the phase reaches the mixers
    phase_decode rx_decode (.clk(clk), .code(rx_delay[7:0]), .lines(rx_mix));
    phase_decode tx_decode (.clk(clk), .code(tx_delay[7:0]), .lines(tx_mix));

    // -------------------------------------------------------------------------
    // VREF walls
    // -------------------------------------------------------------------------
    logic       vref_write, residue_write, vref_begun, vref_failed, vref_at_end, vref_aborted;
    logic       sweep_walking, sweep_down;
    logic [5:0] vref_code, vref_low, vref_high;
    logic [7:0] vref_residue;

    vref_sweep sweep (
        .clk(clk), .rst_n(rst_n), .go(vref_go), .step(address_q), .operand(operand_q[12:0]),
        .abort(abort), .win_pass(win_pass), .now(vref), .write(vref_write), .code(vref_code),
        .residue_write(residue_write), .residue(vref_residue), .begun(vref_begun),
        .failed(vref_failed), .at_end(vref_at_end), .aborted(vref_aborted),
        .walking(sweep_walking), .walking_down(sweep_down), .low(vref_low), .high(vref_high)
    );

    // -------------------------------------------------------------------------
    // Registers of the bit
    // -------------------------------------------------------------------------
    // During a trim search the searched pair holds its offset-binary trial
    // code, and the end converts it to two's complement, or 0 at an end code.
    logic [7:0]  trim_eh, trim_el, trim_oh, trim_ol, residue, tap, trial_bit;
    logic [7:0]  sar_even, sar_odd, flags;
    logic [10:0] rx_load, tx_load, even_ones, odd_ones, half_count;
    logic [1:0]  trim_flags;
    logic        trial, trim_high, keep_even, keep_odd, end_even, end_odd, aborted;

    assign sar_even   = trim_high ? trim_eh : trim_el;
    assign sar_odd    = trim_high ? trim_oh : trim_ol;
    assign half_count = {1'b0, operand_q[7:0], 2'b00};
    // ones above half of the decisions mean the threshold is still too low
    assign keep_even  = even_ones > half_count;
    assign keep_odd   = odd_ones > half_count;
    assign end_even   = sar_even == 8'h00 || sar_even == 8'hff;
    assign end_odd    = sar_odd  == 8'h00 || sar_odd  == 8'hff;

    function automatic logic [7:0] trim_next(input logic [7:0] sar, input logic keep,
                                             input logic end_code);
        if (trim_start || abort)
            trim_next = '0;
        else if (trim_decide)
            trim_next = keep ? sar | trial_bit : sar;
        else
            trim_next = end_code ? 8'd0 : sar ^ 8'h80;
    endfunction

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            rx_target  <= '0;
            tx_target  <= '0;
            rx_delay   <= '0;
            tx_delay   <= '0;
            vref       <= VREF_RESET;
            trim_eh    <= '0;
            trim_el    <= '0;
            trim_oh    <= '0;
            trim_ol    <= '0;
            residue    <= '0;
            tap        <= '0;
            rx_load    <= RX_LOAD_RESET;
            tx_load    <= TX_LOAD_RESET;
            trial      <= 1'b0;
            trim_high  <= 1'b1;
            trial_bit  <= '0;
            trim_flags <= '0;
            flags      <= '0;
            aborted    <= 1'b0;
        end else begin
            if (write) begin
                case (address_q)
                    R_RX:      rx_target <= operand_q[13:0];
                    R_TX:      tx_target <= operand_q[13:0];
                    R_VREF:    vref      <= operand_q[5:0];
                    R_EH:      trim_eh   <= operand_q[7:0];
                    R_EL:      trim_el   <= operand_q[7:0];
                    R_OH:      trim_oh   <= operand_q[7:0];
                    R_OL:      trim_ol   <= operand_q[7:0];
                    R_RESIDUE: residue   <= operand_q[7:0];
                    W_TAP:     tap       <= operand_q[7:0];
                    W_RX_LOAD: rx_load   <= operand_q[10:0];
                    W_TX_LOAD: tx_load   <= operand_q[10:0];
                    W_CLEAR: begin
                        flags      <= flags & ~operand_q[7:0];
                        trim_flags <= operand_q[F_TRIM] ? 2'b00 : trim_flags;
                    end
                    default: ;
                endcase
            end

            // timing words
            if (slew_q) begin
                rx_delay <= rx_next;
                tx_delay <= tx_next;
            end
            if (rx_step) begin
                rx_target <= rx_target + 14'd1;
                rx_delay  <= rx_target + 14'd1;
            end

            // read-phase centre, or the start code back
            if (phase_start) begin
                aborted <= 1'b0;
                flags[F_NO_PASS] <= 1'b0;
                flags[F_NARROW]  <= 1'b0;
                flags[F_WIDE]    <= 1'b0;
                flags[F_NO_EDGE] <= 1'b0;
                flags[F_ABORT]   <= 1'b0;
            end
            if (abort && searching) begin
                aborted        <= 1'b1;
                flags[F_ABORT] <= 1'b1;
            end
            if (centre) begin
                if (aborted) begin
                    rx_target <= rx_target - 14'(steps);
                end else if (outcome != WALL) begin
                    flags[F_WIDE]    <= outcome == WIDE;
                    flags[F_NO_PASS] <= outcome == NO_PASS;
                    flags[F_NO_EDGE] <= outcome > NO_PASS;
                    rx_target <= rx_target - 14'(steps);
                end else if (width < 14'(MIN_EYE)) begin
                    flags[F_NARROW] <= 1'b1;
                    rx_target <= rx_target - 14'(steps);
                end else if (width > 14'(MAX_EYE)) begin
                    flags[F_WIDE] <= 1'b1;
                    rx_target <= rx_target - 14'(steps);
                end else begin
                    rx_target <= fail_to_pass + {1'b0, width[13:1]};
                end
            end

            // word alignment, one UI later
            if (move) begin
                flags[F_MOVE] <= rx_target > 14'd16383 - 14'd128;
                if (rx_target <= 14'd16383 - 14'd128)
                    rx_target <= rx_target + 14'd128;
            end

            // VREF walls
            if (vref_write)
                vref <= vref_code;
            if (residue_write)
                residue <= vref_residue;
            if (vref_begun) begin
                flags[F_VREF_FAIL] <= 1'b0;
                flags[F_VREF_END]  <= 1'b0;
                flags[F_ABORT]     <= 1'b0;
            end
            if (vref_failed)
                flags[F_VREF_FAIL] <= 1'b1;
            if (vref_at_end)
                flags[F_VREF_END] <= 1'b1;
            if (vref_aborted)
                flags[F_ABORT] <= 1'b1;

            // trim search, the even and odd slicer of one select together
            if (trim_start) begin
                trial     <= 1'b1;
                trim_high <= operand_q[0];
                trial_bit <= 8'h80;
            end
            if (trim_decide)
                trial_bit <= trial_bit >> 1;
            if (trim_end || (abort && trial))
                trial <= 1'b0;
            if (abort && trial)
                flags[F_ABORT] <= 1'b1;
            if (trim_end)
                trim_flags[trim_high] <= end_even || end_odd;
            if (trim_start || trim_decide || trim_end || (abort && trial)) begin
                if (trim_start ? operand_q[0] : trim_high) begin
                    trim_eh <= trim_next(trim_eh, keep_even, end_even);
                    trim_oh <= trim_next(trim_oh, keep_odd, end_odd);
                end else begin
                    trim_el <= trim_next(trim_el, keep_even, end_even);
                    trim_ol <= trim_next(trim_ol, keep_odd, end_odd);
                end
            end
        end
    end

    // -------------------------------------------------------------------------
    // Status, registered
    // -------------------------------------------------------------------------
    always_ff @(posedge clk) begin
        if (!rst_n) begin
            pending      <= 1'b0;
            eye_ok       <= 1'b1;
            vref_walking <= 1'b0;
            vref_down    <= 1'b0;
        end else begin
            pending      <= rx_pending || tx_pending;
            vref_walking <= sweep_walking;
            vref_down    <= sweep_down;
            eye_ok       <= !(flags[F_ABORT] || flags[F_NO_PASS] || flags[F_NARROW]
                              || flags[F_WIDE] || flags[F_NO_EDGE]);
        end
    end

    // -------------------------------------------------------------------------
    // 2:1 stages
    // -------------------------------------------------------------------------
    logic [15:0] raw, rx_word, generated, tx_source;
    logic        gear_clear, pattern_select, check_select, filled;
    logic [3:0]  fill_count;

    // Delay lines hold no reset, so each output is gated until its line has
    // filled after the last sync. The flag is a register of its own, because
    // it gates every received bit ahead of the checker.
    always_ff @(posedge clk) begin
        if (!rst_n || sync) begin
            fill_count <= '0;
            filled     <= 1'b0;
        end else if (!filled) begin
            fill_count <= fill_count + 4'd1;
            filled     <= fill_count == 4'd14;
        end
    end

    // local copies of the pattern and checker selects
    always_ff @(posedge clk) begin
        if (!rst_n) begin
            pattern_select <= 1'b0;
            check_select   <= 1'b0;
        end else begin
            pattern_select <= pattern15;
            check_select   <= check_aligned;
        end
    end

    rx_gear receive (
        .clk(clk), .rst_n(rst_n), .sync(sync), .clear(gear_clear), .filled(filled),
        .ck_div(rx_ck_div), .q(rx_q), .delay(rx_delay), .load_offset(rx_load),
        .raw(raw), .word(rx_word)
    );

    prbs_gen generator (
        .clk(clk), .rst_n(rst_n), .pattern15(pattern_select), .word(generated)
    );

    assign tx_source = prbs_q ? generated : tx_data;

    tx_gear transmit (
        .clk(clk), .rst_n(rst_n), .sync(sync), .clear(gear_clear), .filled(filled),
        .ck_div(tx_ck_div), .source(tx_source), .delay(tx_delay), .load_offset(tx_load),
        .d(tx_d)
    );

    // the core's word leaves a register, as it crosses the byte to its pins
    always_ff @(posedge clk)
        rx_data <= rx_word;

    // -------------------------------------------------------------------------
    // Checker
    // -------------------------------------------------------------------------
    logic [15:0] errors;
    logic [31:0] history;

    prbs_check check (
        .clk(clk), .rst_n(rst_n), .pattern15(pattern_select),
        .word(check_select ? rx_word : raw), .raw(raw), .win_start(window_start),
        .err_clear(error_clear_q), .tally_clear(tally_clear), .tally(tally_q),
        .hold_history(hold_q), .win_pass(win_pass),
        .err_count(errors), .even_ones(even_ones), .odd_ones(odd_ones),
        .history(history)
    );

    // -------------------------------------------------------------------------
    // Threshold DAC pins: trial codes of the searched pair, else the sums
    // -------------------------------------------------------------------------
    logic       sum_valid, sum_clipped;
    logic [1:0] sum_slicer;
    logic [7:0] sum_value, trial_even, trial_odd;
    logic [3:0] clipped;

    dac_sum sums (
        .clk(clk), .rst_n(rst_n), .trims({trim_ol, trim_oh, trim_el, trim_eh}), .tap(tap),
        .residue(residue), .dfe_enable(dfe_en), .valid(sum_valid), .slicer(sum_slicer),
        .value(sum_value), .clipped(sum_clipped)
    );

    assign trial_even = (sar_even | trial_bit) ^ 8'h80;
    assign trial_odd  = (sar_odd  | trial_bit) ^ 8'h80;

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            dac_eh  <= '0;
            dac_el  <= '0;
            dac_oh  <= '0;
            dac_ol  <= '0;
            clipped <= '0;
        end else begin
            if (sum_valid) begin
                case (sum_slicer)
                    2'd0: dac_eh <= sum_value;
                    2'd1: dac_el <= sum_value;
                    2'd2: dac_oh <= sum_value;
                    default: dac_ol <= sum_value;
                endcase
                clipped[sum_slicer] <= sum_clipped;
            end
            if (trial && trim_high) begin
                dac_eh <= trial_even;
                dac_oh <= trial_odd;
            end
            if (trial && !trim_high) begin
                dac_el <= trial_even;
                dac_ol <= trial_odd;
            end
        end
    end

    // -------------------------------------------------------------------------
    // Registered pins
    // -------------------------------------------------------------------------
    always_ff @(posedge clk) begin
        if (!rst_n) begin
            sel_force <= 1'b0;
            sel       <= 1'b0;
            cal       <= 1'b0;
            dfe_en    <= 1'b0;
            term_en   <= 1'b0;
        end else begin
            sel_force <= seq_sel_force;
            sel       <= seq_sel;
            cal       <= seq_cal;
            dfe_en    <= dfe_enable;
            term_en   <= term_enable;
        end
    end

    // sync and the gear clear are kept apart so that each is one register a
    // bit, never one register for the byte
    (* keep *)
    always_ff @(posedge clk) begin
        if (!rst_n) begin
            sync       <= 1'b1;
            gear_clear <= 1'b1;
        end else begin
            sync       <= seq_sync;
            gear_clear <= seq_sync;
        end
    end

    // -------------------------------------------------------------------------
    // Read port, registered
    // -------------------------------------------------------------------------
    // The broadcast address goes straight into the pick, so a read word
    // leaves a register one clock after its address, as every other output
    // to the controller does.
    always_ff @(posedge clk) begin
        if (!rst_n) begin
            read_data <= '0;
        end else begin
            case (address)
                R_RX:           read_data <= {2'b00, rx_target};
                R_TX:           read_data <= {2'b00, tx_target};
                R_VREF:         read_data <= {10'd0, vref};
                R_EH:           read_data <= {8'd0, trim_eh};
                R_EL:           read_data <= {8'd0, trim_el};
                R_OH:           read_data <= {8'd0, trim_oh};
                R_OL:           read_data <= {8'd0, trim_ol};
                R_RESIDUE:      read_data <= {8'd0, residue};
                R_FLAGS:        read_data <= {clipped[0], clipped[1], clipped[2], clipped[3],
                                              !tx_pending, 1'b0, |clipped, |trim_flags, flags};
                R_ERRORS:       read_data <= errors;
                R_FTP:          read_data <= {2'b00, fail_to_pass};
                R_PTF:          read_data <= {2'b00, pass_to_fail};
                R_RANGE:        read_data <= {2'b00, vref_high, 2'b00, vref_low};
                R_SEARCH:       read_data <= {5'd0, outcome, steps};
                R_HISTORY_LOW:  read_data <= history[15:0];
                default:        read_data <= history[31:16];
            endcase
        end
    end

endmodule
