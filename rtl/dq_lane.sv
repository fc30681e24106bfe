// -----------------------------------------------------------------------------
// dq_lane.sv   logic of one data bit
// -----------------------------------------------------------------------------
module dq_lane (
    input  logic        clk,
    input  logic        rst_n,

    // host port, already decoded to this bit
    input  logic        write,
    input  logic [3:0]  address,
    input  logic [13:0] write_data,
    output logic [15:0] read_data,
    input  logic        busy,

    // byte settings
    input  logic [7:0]  tap,
    input  logic        dfe_enable,
    input  logic        term_enable,
    input  logic [7:0]  settle,
    input  logic [7:0]  trim_words,
    input  logic [7:0]  vref_dwell,
    input  logic [7:0]  vref_dac_step,
    input  logic [5:0]  vref_low_limit,
    input  logic [5:0]  vref_high_limit,
    input  logic [10:0] rx_load,
    input  logic [10:0] tx_load,
    input  logic        tx_prbs,
    input  logic        pattern15,
    input  logic        check_aligned,
    input  logic        error_clear,

    // sequencer
    input  logic [2:0]  cmd,
    input  logic        go,
    input  logic        cancel,
    input  logic        trim_high,
    input  logic        seq_cal,
    input  logic        seq_sel_force,
    input  logic        seq_sel,
    input  logic        seq_sync,
    input  logic        train_start,
    input  logic [3:0]  lag,
    input  logic        left_out,
    output logic        done,
    output logic        passed,
    output logic        phase_bad,
    output logic [31:0] history,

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
    // Registers of the bit
    // -------------------------------------------------------------------------
    logic [13:0] rx_target, tx_target;
    logic [7:0]  trim_eh, trim_el, trim_oh, trim_ol, residue;
    logic [1:0]  trim_flags;

    logic        rx_we, vref_we, residue_we, trim_we, trim_flag;
    logic [13:0] rx_value;
    logic [5:0]  vref_value;
    logic [7:0]  residue_value, trim_even, trim_odd;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rx_target  <= '0;
            tx_target  <= '0;
            vref       <= VREF_RESET;
            trim_eh    <= '0;
            trim_el    <= '0;
            trim_oh    <= '0;
            trim_ol    <= '0;
            residue    <= '0;
            trim_flags <= '0;
        end else begin
            // host writes while the sequencer is idle
            if (write && !busy) begin
                case (address)
                    4'h0: rx_target <= write_data[13:0];
                    4'h1: tx_target <= write_data[13:0];
                    4'h2: vref      <= write_data[5:0];
                    4'h3: trim_eh   <= write_data[7:0];
                    4'h4: trim_el   <= write_data[7:0];
                    4'h5: trim_oh   <= write_data[7:0];
                    4'h6: trim_ol   <= write_data[7:0];
                    4'h7: residue   <= write_data[7:0];
                    default: ;
                endcase
            end

            // training results
            if (train_start)
                trim_flags <= '0;
            if (rx_we)
                rx_target <= rx_value;
            if (vref_we)
                vref <= vref_value;
            if (residue_we)
                residue <= residue_value;
            if (trim_we) begin
                if (trim_high) begin
                    trim_eh       <= trim_even;
                    trim_oh       <= trim_odd;
                    trim_flags[1] <= trim_flag;
                end else begin
                    trim_el       <= trim_even;
                    trim_ol       <= trim_odd;
                    trim_flags[0] <= trim_flag;
                end
            end
        end
    end

    // -------------------------------------------------------------------------
    // Timing words
    // -------------------------------------------------------------------------
    logic [13:0] rx_delay, tx_delay;
    logic        rx_idle, tx_idle;

    phase_slew rx_slew (
        .clk(clk), .rst_n(rst_n), .target(rx_target), .settle(settle),
        .delay(rx_delay), .idle(rx_idle)
    );

    phase_slew tx_slew (
        .clk(clk), .rst_n(rst_n), .target(tx_target), .settle(settle),
        .delay(tx_delay), .idle(tx_idle)
    );

    assign rx_phase = rx_delay[7:0];
    assign tx_phase = tx_delay[7:0];

    // -------------------------------------------------------------------------
    // 2:1 stages
    // -------------------------------------------------------------------------
    logic [15:0] raw, rx_word, tx_source, generated;
    logic        gear_clear, fall_rst_n, pattern_select, check_select;

    // The falling-edge registers of the gears are reset from a register, so
    // their recovery is timed over half a word clock from it, not from rst_n.
    (* keep *)
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            fall_rst_n <= 1'b0;
        else
            fall_rst_n <= 1'b1;
    end

    // local copies of the pattern and checker selects, one per bit to split
    // their fanout
    (* keep *)
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pattern_select <= 1'b0;
            check_select   <= 1'b0;
        end else begin
            pattern_select <= pattern15;
            check_select   <= check_aligned;
        end
    end

    rx_gear receive (
        .clk(clk), .rst_n(rst_n), .fall_rst_n(fall_rst_n), .sync(sync), .clear(gear_clear), .ck_div(rx_ck_div), .q(rx_q),
        .delay(rx_delay), .load_offset(rx_load), .raw(raw), .word(rx_word)
    );

    prbs_gen generator (
        .clk(clk), .rst_n(rst_n), .pattern15(pattern_select), .word(generated)
    );

    assign tx_source = tx_prbs ? generated : tx_data;

    tx_gear transmit (
        .clk(clk), .rst_n(rst_n), .fall_rst_n(fall_rst_n), .sync(sync), .clear(gear_clear), .ck_div(tx_ck_div), .source(tx_source),
        .delay(tx_delay), .load_offset(tx_load), .d(tx_d)
    );

    assign rx_data = rx_word;

    // -------------------------------------------------------------------------
    // Checker
    // -------------------------------------------------------------------------
    logic        win_start, win_done, win_pass;
    logic [15:0] errors;

    prbs_check check (
        .clk(clk), .rst_n(rst_n), .pattern15(pattern_select),
        .word(check_select ? rx_word : raw), .win_start(win_start),
        .err_clear(error_clear), .win_done(win_done), .win_pass(win_pass),
        .err_count(errors), .history(history)
    );

    // -------------------------------------------------------------------------
    // Training engine
    // -------------------------------------------------------------------------
    logic        trial;
    logic [7:0]  trial_even, trial_odd;
    logic [13:0] fail_to_pass, pass_to_fail;
    logic [5:0]  vref_low, vref_high;
    logic [7:0]  flags;

    bit_train engine (
        .clk(clk), .rst_n(rst_n),
        .cmd(cmd), .go(go), .cancel(cancel), .done(done), .passed(passed),
        .settle(settle), .trim_words(trim_words), .vref_dwell(vref_dwell),
        .vref_dac_step(vref_dac_step), .vref_low_limit(vref_low_limit),
        .vref_high_limit(vref_high_limit), .lag(lag),
        .win_done(win_done), .win_pass(win_pass), .win_start(win_start), .raw(raw),
        .slew_idle(rx_idle), .rx_delay(rx_target), .rx_we(rx_we), .rx_value(rx_value),
        .vref(vref), .vref_we(vref_we), .vref_value(vref_value),
        .residue_we(residue_we), .residue_value(residue_value),
        .trial(trial), .trial_even(trial_even), .trial_odd(trial_odd),
        .trim_we(trim_we), .trim_even(trim_even), .trim_odd(trim_odd), .trim_flag(trim_flag),
        .fail_to_pass(fail_to_pass), .pass_to_fail(pass_to_fail),
        .vref_low(vref_low), .vref_high(vref_high), .flags(flags)
    );

    // no pass, narrow, wide, no edge or aborted
    assign phase_bad = |{flags[7], flags[3:0]};

    // -------------------------------------------------------------------------
    // Threshold DAC codes: trim, tap with its sign, VREF residue
    // -------------------------------------------------------------------------
    logic signed [9:0] tap_part, sum_eh, sum_el, sum_oh, sum_ol;
    logic [7:0]  code_eh, code_el, code_oh, code_ol;
    logic [3:0]  clipped;
    logic        saturated;

    function automatic logic [7:0] clip(input logic signed [9:0] value);
        if (value > 10'sd127)
            clip = 8'h7f;
        else if (value < -10'sd128)
            clip = 8'h80;
        else
            clip = value[7:0];
    endfunction

    assign tap_part = dfe_enable ? {{2{tap[7]}}, tap} : 10'sd0;
    assign sum_eh   = $signed({{2{trim_eh[7]}}, trim_eh}) + tap_part + $signed({{2{residue[7]}}, residue});
    assign sum_oh   = $signed({{2{trim_oh[7]}}, trim_oh}) + tap_part + $signed({{2{residue[7]}}, residue});
    assign sum_el   = $signed({{2{trim_el[7]}}, trim_el}) - tap_part + $signed({{2{residue[7]}}, residue});
    assign sum_ol   = $signed({{2{trim_ol[7]}}, trim_ol}) - tap_part + $signed({{2{residue[7]}}, residue});
    assign code_eh  = clip(sum_eh);
    assign code_el  = clip(sum_el);
    assign code_oh  = clip(sum_oh);
    assign code_ol  = clip(sum_ol);
    assign clipped  = {sum_eh > 10'sd127 || sum_eh < -10'sd128,
                       sum_el > 10'sd127 || sum_el < -10'sd128,
                       sum_oh > 10'sd127 || sum_oh < -10'sd128,
                       sum_ol > 10'sd127 || sum_ol < -10'sd128};
    assign saturated = |clipped;

    // -------------------------------------------------------------------------
    // Registered analog pins
    // -------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            dac_eh    <= '0;
            dac_el    <= '0;
            dac_oh    <= '0;
            dac_ol    <= '0;
            sel_force <= 1'b0;
            sel       <= 1'b0;
            cal       <= 1'b0;
            dfe_en    <= 1'b0;
            term_en   <= 1'b0;
        end else begin
            dac_eh    <= (trial && trim_high)  ? trial_even : code_eh;
            dac_oh    <= (trial && trim_high)  ? trial_odd  : code_oh;
            dac_el    <= (trial && !trim_high) ? trial_even : code_el;
            dac_ol    <= (trial && !trim_high) ? trial_odd  : code_ol;
            sel_force <= seq_sel_force;
            sel       <= seq_sel;
            cal       <= seq_cal;
            dfe_en    <= dfe_enable;
            term_en   <= term_enable;
        end
    end

    // Synthesis would merge the sync and gear-clear registers of all eight bits
    // into one, which then drives every gear clear across the byte.
    (* keep *)
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sync       <= 1'b1;
            gear_clear <= 1'b1;
        end else begin
            sync       <= seq_sync;
            gear_clear <= seq_sync;
        end
    end

    // -------------------------------------------------------------------------
    // Read port
    // -------------------------------------------------------------------------
    always_comb begin
        case (address)
            4'h0: read_data = {2'b00, rx_target};
            4'h1: read_data = {2'b00, tx_target};
            4'h2: read_data = {10'd0, vref};
            4'h3: read_data = {8'd0, trim_eh};
            4'h4: read_data = {8'd0, trim_el};
            4'h5: read_data = {8'd0, trim_oh};
            4'h6: read_data = {8'd0, trim_ol};
            4'h7: read_data = {8'd0, residue};
            4'h8: read_data = {clipped, tx_idle, left_out, saturated, |trim_flags, flags};
            4'h9: read_data = errors;
            4'ha: read_data = {2'b00, fail_to_pass};
            4'hb: read_data = {2'b00, pass_to_fail};
            4'hc: read_data = {2'b00, vref_high, 2'b00, vref_low};
            4'hd: read_data = {2'b00, rx_delay};
            4'he: read_data = {12'd0, lag};
            4'hf: read_data = {2'b00, tx_delay};
            default: read_data = '0;
        endcase
    end

endmodule
