// -----------------------------------------------------------------------------
// logic_top.sv   cocotb top: byte logic and ck_div players
// -----------------------------------------------------------------------------
// The bench queues each bit's deser loads (time in fs and word) eight deep, and
// a player per bit raises ck_div with the word at that time. This keeps the
// bench to one Python wake-up a word clock. Loads queued while hold is high
// are dropped, as the deser divider is still while sync is high.

module logic_top #(
    parameter int BITS = 8
) (
    input  logic                 clk,
    input  logic                 rst_n,
    input  logic [7:0]           reg_addr,
    input  logic [15:0]          reg_wdata,
    input  logic                 reg_write,
    input  logic                 reg_read,
    output logic [15:0]          reg_rdata,
    output logic [16*BITS-1:0]   rx_data,
    input  logic [16*BITS-1:0]   tx_data,
    output logic [26*BITS-1:0]   rx_mix,
    output logic [26*BITS-1:0]   tx_mix,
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
    output logic [5:0]           zq_code,
    output logic                 zq_swap,
    output logic                 zq_strobe,
    input  logic                 zq_q,
    output logic                 train_busy,
    output logic                 train_done,
    output logic                 pattern15,

    // load queues: eight slots a bit, written by the bench
    input  logic [512*BITS-1:0]  rx_times,
    input  logic [64*BITS-1:0]   rx_words,
    input  logic [8*BITS-1:0]    rx_written,
    input  logic [512*BITS-1:0]  tx_times,
    input  logic [8*BITS-1:0]    tx_written,
    input  logic [BITS-1:0]      hold,
    output logic [512*BITS-1:0]  tx_log,
    output logic [16*BITS-1:0]   tx_count,

    // checker windows and engine step, for the training trace
    output logic [BITS-1:0]      window_done,
    output logic [BITS-1:0]      window_pass,
    output logic                 phase_step
);

    logic [BITS-1:0]   rx_ck_div, tx_ck_div;
    logic [8*BITS-1:0] rx_q, tx_d;

    dq_byte #(.BITS(BITS)) dut (
        .clk(clk), .rst_n(rst_n),
        .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_write(reg_write),
        .reg_read(reg_read), .reg_rdata(reg_rdata),
        .rx_ck_div(rx_ck_div), .rx_q(rx_q), .tx_ck_div(tx_ck_div), .tx_d(tx_d),
        .rx_data(rx_data), .tx_data(tx_data),
        .rx_mix(rx_mix), .tx_mix(tx_mix), .vref(vref),
        .dac_eh(dac_eh), .dac_el(dac_el), .dac_oh(dac_oh), .dac_ol(dac_ol),
        .sel_force(sel_force), .sel(sel), .cal(cal), .dfe_en(dfe_en),
        .term_en(term_en), .sync(sync),
        .zq_code(zq_code), .zq_swap(zq_swap), .zq_strobe(zq_strobe), .zq_q(zq_q),
        .train_busy(train_busy), .train_done(train_done), .pattern15(pattern15)
    );

    for (genvar b = 0; b < BITS; b++) begin : player
        load_player rx_player (
            .times(rx_times[512*b +: 512]), .words(rx_words[64*b +: 64]),
            .written(rx_written[8*b +: 8]), .hold(hold[b]),
            .ck_div(rx_ck_div[b]), .q(rx_q[8*b +: 8]), .d(8'd0), .log(), .count()
        );
        load_player tx_player (
            .times(tx_times[512*b +: 512]), .words(64'd0),
            .written(tx_written[8*b +: 8]), .hold(hold[b]),
            .ck_div(tx_ck_div[b]), .q(), .d(tx_d[8*b +: 8]),
            .log(tx_log[512*b +: 512]), .count(tx_count[16*b +: 16])
        );
    end

    // -------------------------------------------------------------------------
    // Probes into the byte
    // -------------------------------------------------------------------------
    // The bench reaches the byte's internal signals here and nowhere else, so
    // a renamed instance or signal in rtl/ is repointed in these lines only.

    // a window is judged for every bit still searching
    for (genvar b = 0; b < BITS; b++) begin : probe
        assign window_done[b] = dut.lane[b].bit_logic.judge && dut.lane[b].bit_logic.searching;
        assign window_pass[b] = dut.lane[b].bit_logic.win_pass;
    end

    // the engine's read-phase step, PHASE of train_seq
    assign phase_step = dut.control.sequencer.state == 4'd5;

endmodule
