// -----------------------------------------------------------------------------
// dq_byte.sv   byte logic on the 875 MHz word clock
// -----------------------------------------------------------------------------
module dq_byte #(
    parameter int BITS = 8
) (
    input  logic                 clk,
    input  logic                 rst_n,

    // host port, read data one word clock after reg_read
    input  logic [7:0]           reg_addr,
    input  logic [15:0]          reg_wdata,
    input  logic                 reg_write,
    input  logic                 reg_read,
    output logic [15:0]          reg_rdata,

    // deser and serializer of each bit
    input  logic [BITS-1:0]      rx_ck_div,
    input  logic [8*BITS-1:0]    rx_q,
    input  logic [BITS-1:0]      tx_ck_div,
    output logic [8*BITS-1:0]    tx_d,

    // core data, bit 0 of each 16-bit word the oldest
    output logic [16*BITS-1:0]   rx_data,
    input  logic [16*BITS-1:0]   tx_data,

    // analog pins of each bit
    output logic [8*BITS-1:0]    rx_phase,
    output logic [8*BITS-1:0]    tx_phase,
    output logic [6*BITS-1:0]    vref,
    output logic [8*BITS-1:0]    dac_eh,
    output logic [8*BITS-1:0]    dac_el,
    output logic [8*BITS-1:0]    dac_oh,
    output logic [8*BITS-1:0]    dac_ol,
    output logic [BITS-1:0]      sel_force,
    output logic [BITS-1:0]      sel,
    output logic [BITS-1:0]      cal,
    output logic [BITS-1:0]      dfe_en,
    output logic [BITS-1:0]      term_en,
    output logic [BITS-1:0]      sync,

    // ZQ
    output logic [5:0]           zq_code,
    output logic                 zq_swap,
    output logic                 zq_strobe,
    input  logic                 zq_q,

    // training status and the pattern asked of the DRAM
    output logic                 train_busy,
    output logic                 train_done,
    output logic                 pattern15
);

    // -------------------------------------------------------------------------
    // Registers
    // -------------------------------------------------------------------------
    logic        start, resync, error_clear, dfe_enable, term_enable, tx_prbs;
    logic [4:0]  step_enable, timed_out;
    logic [7:0]  tap, settle, zq_settle, vref_dwell, vref_dac_step, trim_words;
    logic [5:0]  zq_register, vref_low_limit, vref_high_limit;
    logic [10:0] rx_load, tx_load;
    logic [79:0] timeouts;
    logic [15:0] status, zq_status, global_data;
    logic        busy, finished;

    logic        zq_active, zq_swap_now, zq_strobe_now, zq_done, zq_result_we;
    logic        zq_end, zq_stuck;
    logic [5:0]  zq_trial, zq_result, zq_straight, zq_swapped;

    dq_regs registers (
        .clk(clk), .rst_n(rst_n),
        .write(reg_write), .address(reg_addr), .write_data(reg_wdata), .busy(busy),
        .start(start), .resync(resync), .error_clear(error_clear),
        .step_enable(step_enable), .tap(tap), .dfe_enable(dfe_enable),
        .term_enable(term_enable), .zq_code(zq_register), .settle(settle),
        .zq_settle(zq_settle), .vref_dwell(vref_dwell), .vref_dac_step(vref_dac_step),
        .vref_low_limit(vref_low_limit), .vref_high_limit(vref_high_limit),
        .trim_words(trim_words), .rx_load(rx_load), .tx_load(tx_load),
        .timeouts(timeouts), .tx_prbs(tx_prbs),
        .zq_we(zq_result_we), .zq_value(zq_result),
        .status(status), .zq_status(zq_status), .read_data(global_data)
    );

    // -------------------------------------------------------------------------
    // ZQ search
    // -------------------------------------------------------------------------
    logic zq_go, zq_cancel;

    zq_search zq (
        .clk(clk), .rst_n(rst_n), .go(zq_go), .cancel(zq_cancel), .settle(zq_settle),
        .q(zq_q), .active(zq_active), .code(zq_trial), .swap(zq_swap_now),
        .strobe(zq_strobe_now), .done(zq_done), .result_we(zq_result_we),
        .result(zq_result), .straight(zq_straight), .swapped(zq_swapped),
        .end_flag(zq_end), .stuck_flag(zq_stuck)
    );

    assign zq_status = {2'b00, zq_swapped, 2'b00, zq_straight};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            zq_code   <= 6'd32;
            zq_swap   <= 1'b0;
            zq_strobe <= 1'b0;
        end else begin
            zq_code   <= zq_active ? zq_trial : zq_register;
            zq_swap   <= zq_swap_now;
            zq_strobe <= zq_strobe_now;
        end
    end

    // -------------------------------------------------------------------------
    // Sequencer and alignment
    // -------------------------------------------------------------------------
    logic              seq_sync, seq_cal, seq_sel_force, seq_sel, check_aligned;
    logic [2:0]        cmd;
    logic [BITS-1:0]   go, lane_done, lane_passed, phase_bad;
    logic              cancel, trim_high;
    logic              align_go, align_done, align_aligned;
    logic [BITS-1:0]   align_group, align_valid, left_out;
    logic [4*BITS-1:0] align_lags;
    logic [2:0]        align_target;
    logic [32*BITS-1:0] history;

    train_seq #(.BITS(BITS)) sequencer (
        .clk(clk), .rst_n(rst_n),
        .start(start), .resync(resync), .step_enable(step_enable), .dfe_en(dfe_enable),
        .settle(settle), .timeouts(timeouts), .busy(busy), .finished(finished),
        .timed_out(timed_out),
        .sync(seq_sync), .cal(seq_cal), .sel_force(seq_sel_force), .sel(seq_sel),
        .pattern15(pattern15), .check_aligned(check_aligned),
        .zq_go(zq_go), .zq_cancel(zq_cancel), .zq_done(zq_done),
        .cmd(cmd), .go(go), .cancel(cancel), .lane_done(lane_done),
        .lane_passed(lane_passed), .phase_bad(phase_bad), .trim_high(trim_high),
        .align_go(align_go), .align_done(align_done), .align_aligned(align_aligned),
        .align_group(align_group), .align_lags(align_lags), .align_valid(align_valid),
        .left_out(left_out)
    );

    align_ctrl #(.BITS(BITS)) alignment (
        .clk(clk), .rst_n(rst_n), .go(align_go), .valid(align_valid), .history(history),
        .done(align_done), .group(align_group), .lags(align_lags),
        .target(align_target), .aligned(align_aligned)
    );

    assign train_busy = busy;
    assign train_done = finished;
    assign status = {3'd0, timed_out, zq_stuck, zq_end, align_target, pattern15, finished, busy};

    // -------------------------------------------------------------------------
    // Bits
    // -------------------------------------------------------------------------
    logic [16*BITS-1:0] lane_data;

    for (genvar b = 0; b < BITS; b++) begin : lane
        dq_lane bit_logic (
            .clk(clk), .rst_n(rst_n),
            .write(reg_write && reg_addr[7:4] == 4'(b + 2)), .address(reg_addr[3:0]),
            .write_data(reg_wdata[13:0]), .read_data(lane_data[16*b +: 16]), .busy(busy),
            .tap(tap), .dfe_enable(dfe_enable), .term_enable(term_enable),
            .settle(settle), .trim_words(trim_words), .vref_dwell(vref_dwell),
            .vref_dac_step(vref_dac_step), .vref_low_limit(vref_low_limit),
            .vref_high_limit(vref_high_limit), .rx_load(rx_load), .tx_load(tx_load),
            .tx_prbs(tx_prbs), .pattern15(pattern15), .check_aligned(check_aligned),
            .error_clear(error_clear),
            .cmd(cmd), .go(go[b]), .cancel(cancel), .trim_high(trim_high),
            .seq_cal(seq_cal), .seq_sel_force(seq_sel_force), .seq_sel(seq_sel),
            .seq_sync(seq_sync), .train_start(start), .lag(align_lags[4*b +: 4]),
            .left_out(left_out[b]), .done(lane_done[b]), .passed(lane_passed[b]),
            .phase_bad(phase_bad[b]), .history(history[32*b +: 32]),
            .rx_ck_div(rx_ck_div[b]), .rx_q(rx_q[8*b +: 8]),
            .tx_ck_div(tx_ck_div[b]), .tx_d(tx_d[8*b +: 8]),
            .rx_data(rx_data[16*b +: 16]), .tx_data(tx_data[16*b +: 16]),
            .rx_phase(rx_phase[8*b +: 8]), .tx_phase(tx_phase[8*b +: 8]),
            .vref(vref[6*b +: 6]), .dac_eh(dac_eh[8*b +: 8]), .dac_el(dac_el[8*b +: 8]),
            .dac_oh(dac_oh[8*b +: 8]), .dac_ol(dac_ol[8*b +: 8]),
            .sel_force(sel_force[b]), .sel(sel[b]), .cal(cal[b]), .dfe_en(dfe_en[b]),
            .term_en(term_en[b]), .sync(sync[b])
        );
    end

    // -------------------------------------------------------------------------
    // Read port
    // -------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reg_rdata <= '0;
        else if (reg_read) begin
            if (reg_addr[7:4] >= 4'd2 && reg_addr[7:4] < 4'(BITS + 2))
                reg_rdata <= lane_data[16*(reg_addr[7:4] - 4'd2) +: 16];
            else
                reg_rdata <= global_data;
        end
    end

endmodule
