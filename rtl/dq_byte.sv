// -----------------------------------------------------------------------------
// dq_byte.sv   byte logic on the 875 MHz word clock
// -----------------------------------------------------------------------------
module dq_byte #(
    parameter int BITS = 8
) (
    input  logic                 clk,
    input  logic                 rst_n,

    // host port, read data two word clocks after reg_read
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
    // Controller
    // -------------------------------------------------------------------------
    logic [BITS-1:0]    lane_write, win_pass, searching, rx_slew, tx_slew, dac_write;
    logic [2:0]         lane_address;
    logic [13:0]        lane_data, slew_value;
    logic [3:0]         lane_read_address;
    logic [16*BITS-1:0] lane_read_data;
    logic               dfe_enable, term_enable, tx_prbs, check_aligned, error_clear;
    logic [7:0]         trim_words, trial_bit, dac_value;
    logic [10:0]        rx_load, tx_load;
    logic               phase_start, judge, step, cancel, search_limit, train_start;
    logic               win_start, hold_history, trim_start, trial, trim_high;
    logic               tally_clear, tally, trim_decide, trim_end;
    logic               seq_cal, seq_sel_force, seq_sel, seq_sync;
    logic [1:0]         dac_slicer;
    logic               dac_clipped;
    logic [32*BITS-1:0] history, trims;
    logic [14*BITS-1:0] rx_target, tx_target, rx_delay, tx_delay;
    logic [8*BITS-1:0]  residues;

    dq_ctrl #(.BITS(BITS)) control (
        .clk(clk), .rst_n(rst_n),
        .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_write(reg_write),
        .reg_read(reg_read), .reg_rdata(reg_rdata),
        .zq_code(zq_code), .zq_swap(zq_swap), .zq_strobe(zq_strobe), .zq_q(zq_q),
        .train_busy(train_busy), .train_done(train_done), .pattern15(pattern15),
        .lane_write(lane_write), .lane_address(lane_address), .lane_data(lane_data),
        .lane_read_address(lane_read_address), .lane_read_data(lane_read_data),
        .dfe_enable(dfe_enable), .term_enable(term_enable), .trim_words(trim_words),
        .rx_load(rx_load), .tx_load(tx_load), .tx_prbs(tx_prbs),
        .check_aligned(check_aligned), .error_clear(error_clear),
        .phase_start(phase_start), .judge(judge), .step(step), .cancel(cancel),
        .search_limit(search_limit), .train_start(train_start), .win_start(win_start),
        .hold_history(hold_history), .trim_start(trim_start), .trial(trial),
        .trim_high(trim_high), .trial_bit(trial_bit), .tally_clear(tally_clear),
        .tally(tally), .trim_decide(trim_decide), .trim_end(trim_end),
        .seq_cal(seq_cal), .seq_sel_force(seq_sel_force), .seq_sel(seq_sel),
        .seq_sync(seq_sync), .win_pass(win_pass), .searching(searching), .vref(vref),
        .history(history),
        .rx_slew(rx_slew), .tx_slew(tx_slew), .slew_value(slew_value),
        .rx_target(rx_target), .tx_target(tx_target), .rx_delay(rx_delay),
        .tx_delay(tx_delay),
        .dac_write(dac_write), .dac_slicer(dac_slicer), .dac_value(dac_value),
        .dac_clipped(dac_clipped), .trims(trims), .residues(residues)
    );

    // -------------------------------------------------------------------------
    // Bits
    // -------------------------------------------------------------------------
    for (genvar b = 0; b < BITS; b++) begin : lane
        dq_slice bit_logic (
            .clk(clk), .rst_n(rst_n),
            .write(lane_write[b]), .write_address(lane_address), .write_data(lane_data),
            .read_address(lane_read_address), .read_data(lane_read_data[16*b +: 16]),
            .dfe_enable(dfe_enable), .term_enable(term_enable), .trim_words(trim_words),
            .rx_load(rx_load), .tx_load(tx_load), .tx_prbs(tx_prbs), .pattern15(pattern15),
            .check_aligned(check_aligned), .error_clear(error_clear),
            .phase_start(phase_start), .judge(judge), .step(step), .cancel(cancel),
            .search_limit(search_limit), .win_start(win_start), .hold_history(hold_history),
            .trim_start(trim_start), .trial(trial), .trim_high(trim_high),
            .trial_bit(trial_bit), .tally_clear(tally_clear), .tally(tally),
            .trim_decide(trim_decide), .trim_end(trim_end), .train_start(train_start),
            .seq_cal(seq_cal), .seq_sel_force(seq_sel_force), .seq_sel(seq_sel),
            .seq_sync(seq_sync), .win_pass(win_pass[b]), .searching(searching[b]),
            .history(history[32*b +: 32]),
            .rx_slew(rx_slew[b]), .tx_slew(tx_slew[b]), .slew_value(slew_value),
            .rx_target(rx_target[14*b +: 14]), .tx_target(tx_target[14*b +: 14]),
            .rx_delay(rx_delay[14*b +: 14]), .tx_delay(tx_delay[14*b +: 14]),
            .dac_write(dac_write[b]), .dac_slicer(dac_slicer), .dac_value(dac_value),
            .dac_clipped(dac_clipped), .trims(trims[32*b +: 32]),
            .residue(residues[8*b +: 8]),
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

endmodule
