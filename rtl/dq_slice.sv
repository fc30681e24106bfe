// -----------------------------------------------------------------------------
// dq_slice.sv   logic of one data bit
// -----------------------------------------------------------------------------
module dq_slice (
    input  logic        clk,
    input  logic        rst_n,

    // register writes, decoded to this bit by the controller
    input  logic        write,
    input  logic [2:0]  write_address,
    input  logic [13:0] write_data,
    input  logic [3:0]  read_address,
    output logic [15:0] read_data,

    // byte settings
    input  logic        dfe_enable,
    input  logic        term_enable,
    input  logic [7:0]  trim_words,
    input  logic [10:0] rx_load,
    input  logic [10:0] tx_load,
    input  logic        tx_prbs,
    input  logic        pattern15,
    input  logic        check_aligned,
    input  logic        error_clear,

    // training engine
    input  logic        phase_start,
    input  logic        judge,
    input  logic        step,
    input  logic        cancel,
    input  logic        search_limit,
    input  logic        win_start,
    input  logic        hold_history,
    input  logic        trim_start,
    input  logic        trial,
    input  logic        trim_high,
    input  logic [7:0]  trial_bit,
    input  logic        tally_clear,
    input  logic        tally,
    input  logic        trim_decide,
    input  logic        trim_end,
    input  logic        train_start,
    input  logic        seq_cal,
    input  logic        seq_sel_force,
    input  logic        seq_sel,
    input  logic        seq_sync,
    output logic        win_pass,
    output logic        searching,
    output logic [31:0] history,

    // phase slew, one unit for the byte
    input  logic        rx_slew,
    input  logic        tx_slew,
    input  logic [13:0] slew_value,
    output logic [13:0] rx_target,
    output logic [13:0] tx_target,
    output logic [13:0] rx_delay,
    output logic [13:0] tx_delay,

    // threshold DAC sums, one adder for the byte
    input  logic        dac_write,
    input  logic [1:0]  dac_slicer,
    input  logic [7:0]  dac_value,
    input  logic        dac_clipped,
    output logic [31:0] trims,
    output logic [7:0]  residue,

    // deser, serializer and core
    input  logic        rx_ck_div,
    input  logic [7:0]  rx_q,
    input  logic        tx_ck_div,
    output logic [7:0]  tx_d,
    output logic [15:0] rx_data,
    input  logic [15:0] tx_data,

    // analog pins of the bit
    output logic [7:0]  rx_phase,
    output logic [7:0]  tx_phase,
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

    localparam logic [5:0] VREF_RESET = 6'd27;

    // -------------------------------------------------------------------------
    // Read-phase walls
    // -------------------------------------------------------------------------
    logic [1:0]  outcome;
    logic [8:0]  steps;
    logic [13:0] fail_to_pass, pass_to_fail;
    logic        rx_step;

    bit_walls walls (
        .clk(clk), .rst_n(rst_n), .start(phase_start), .judge(judge), .step(step),
        .cancel(cancel), .search_limit(search_limit), .win_pass(win_pass),
        .delay(rx_target), .searching(searching), .outcome(outcome), .steps(steps),
        .fail_to_pass(fail_to_pass), .pass_to_fail(pass_to_fail)
    );

    // the search steps target and mixer together by one code; they are equal
    // while it runs
    logic [13:0] stepped;

    assign rx_step = step && searching;
    assign stepped = rx_target + 14'd1;

    // -------------------------------------------------------------------------
    // Registers of the bit
    // -------------------------------------------------------------------------
    // During a trim search the searched pair holds its offset-binary trial
    // code, and the end converts it to two's complement, or 0 at an end code.
    logic [7:0]  trim_eh, trim_el, trim_oh, trim_ol, sar_even, sar_odd;
    logic [10:0] even_ones, odd_ones, half_count;
    logic [1:0]  trim_flags;
    logic        keep_even, keep_odd, end_even, end_odd;

    assign trims      = {trim_ol, trim_oh, trim_el, trim_eh};
    assign sar_even   = trim_high ? trim_eh : trim_el;
    assign sar_odd    = trim_high ? trim_oh : trim_ol;
    assign half_count = {1'b0, trim_words, 2'b00};
    // ones above half of the decisions mean the threshold is still too low
    assign keep_even  = even_ones > half_count;
    assign keep_odd   = odd_ones > half_count;
    assign end_even   = sar_even == 8'h00 || sar_even == 8'hff;
    assign end_odd    = sar_odd  == 8'h00 || sar_odd  == 8'hff;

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
            trim_flags <= '0;
        end else begin
            if (write) begin
                case (write_address)
                    3'd0: rx_target <= write_data;
                    3'd1: tx_target <= write_data;
                    3'd2: vref      <= write_data[5:0];
                    3'd3: trim_eh   <= write_data[7:0];
                    3'd4: trim_el   <= write_data[7:0];
                    3'd5: trim_oh   <= write_data[7:0];
                    3'd6: trim_ol   <= write_data[7:0];
                    default: residue <= write_data[7:0];
                endcase
            end
            if (rx_step) begin
                rx_target <= stepped;
                rx_delay  <= stepped;
            end
            if (rx_slew)
                rx_delay <= slew_value;
            if (tx_slew)
                tx_delay <= slew_value;

            // trim search, the even and odd slicer of one select together
            if (train_start)
                trim_flags <= '0;
            if (trim_start || trim_decide || trim_end) begin
                if (trim_high) begin
                    trim_eh <= trim_next(trim_eh, keep_even, end_even);
                    trim_oh <= trim_next(trim_oh, keep_odd, end_odd);
                end else begin
                    trim_el <= trim_next(trim_el, keep_even, end_even);
                    trim_ol <= trim_next(trim_ol, keep_odd, end_odd);
                end
            end
            if (trim_end)
                trim_flags[trim_high] <= end_even || end_odd;
        end
    end

    function automatic logic [7:0] trim_next(input logic [7:0] sar, input logic keep,
                                             input logic end_code);
        if (trim_start)
            trim_next = '0;
        else if (trim_decide)
            trim_next = keep ? sar | trial_bit : sar;
        else
            trim_next = end_code ? 8'd0 : sar ^ 8'h80;
    endfunction

    assign rx_phase = rx_delay[7:0];
    assign tx_phase = tx_delay[7:0];

    // -------------------------------------------------------------------------
    // 2:1 stages
    // -------------------------------------------------------------------------
    logic [15:0] raw, rx_word, generated, tx_source;
    logic        gear_clear, pattern_select, check_select, filled;
    logic [3:0]  fill_count;

    // Delay lines hold no reset, so each output is gated until its line has
    // filled after the last sync.
    assign filled = &fill_count;

    always_ff @(posedge clk) begin
        if (!rst_n)
            fill_count <= '0;
        else if (sync)
            fill_count <= '0;
        else if (!filled)
            fill_count <= fill_count + 4'd1;
    end

    // local copies of the pattern and checker selects, one a bit to split
    // their fanout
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

    assign tx_source = tx_prbs ? generated : tx_data;

    tx_gear transmit (
        .clk(clk), .rst_n(rst_n), .sync(sync), .clear(gear_clear), .filled(filled),
        .ck_div(tx_ck_div), .source(tx_source), .delay(tx_delay), .load_offset(tx_load),
        .d(tx_d)
    );

    assign rx_data = rx_word;

    // -------------------------------------------------------------------------
    // Checker
    // -------------------------------------------------------------------------
    logic [15:0] errors;

    prbs_check check (
        .clk(clk), .rst_n(rst_n), .pattern15(pattern_select),
        .word(check_select ? rx_word : raw), .raw(raw), .win_start(win_start),
        .err_clear(error_clear), .tally_clear(tally_clear), .tally(tally),
        .hold_history(hold_history), .win_pass(win_pass),
        .err_count(errors), .even_ones(even_ones), .odd_ones(odd_ones),
        .history(history)
    );

    // -------------------------------------------------------------------------
    // Threshold DAC pins: trial codes, or the sums the byte's adder writes
    // -------------------------------------------------------------------------
    logic [3:0] clipped;

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            dac_eh  <= '0;
            dac_el  <= '0;
            dac_oh  <= '0;
            dac_ol  <= '0;
            clipped <= '0;
        end else begin
            if (dac_write) begin
                case (dac_slicer)
                    2'd0: dac_eh <= dac_value;
                    2'd1: dac_el <= dac_value;
                    2'd2: dac_oh <= dac_value;
                    default: dac_ol <= dac_value;
                endcase
                clipped[dac_slicer] <= dac_clipped;
            end
            if (trial && trim_high) begin
                dac_eh <= (sar_even | trial_bit) ^ 8'h80;
                dac_oh <= (sar_odd  | trial_bit) ^ 8'h80;
            end
            if (trial && !trim_high) begin
                dac_el <= (sar_even | trial_bit) ^ 8'h80;
                dac_ol <= (sar_odd  | trial_bit) ^ 8'h80;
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
    // The controller adds its own flags, the VREF range and the lag.
    always_ff @(posedge clk) begin
        if (!rst_n) begin
            read_data <= '0;
        end else begin
            case (read_address)
                4'h0: read_data <= {2'b00, rx_target};
                4'h1: read_data <= {2'b00, tx_target};
                4'h2: read_data <= {10'd0, vref};
                4'h3: read_data <= {8'd0, trim_eh};
                4'h4: read_data <= {8'd0, trim_el};
                4'h5: read_data <= {8'd0, trim_oh};
                4'h6: read_data <= {8'd0, trim_ol};
                4'h7: read_data <= {8'd0, residue};
                4'h8: read_data <= {clipped[0], clipped[1], clipped[2], clipped[3], 2'b00,
                                    |clipped, |trim_flags, 8'd0};
                4'h9: read_data <= errors;
                4'ha: read_data <= {2'b00, fail_to_pass};
                4'hb: read_data <= {2'b00, pass_to_fail};
                4'hd: read_data <= {5'd0, outcome, steps};
                default: read_data <= '0;
            endcase
        end
    end

endmodule
