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
    // Between the controller and each slice run a command bus and levels that
    // every slice sees, one select a slice, and from each slice its 16-bit
    // read word for the broadcast address and six status nets.
    logic [3:0]         command, address;
    logic [15:0]        operand;
    logic [BITS-1:0]    selects, win_pass, searching, pending, eye_ok, vref_walking, vref_down;
    logic [16*BITS-1:0] read_data;
    logic               seq_sync, seq_cal, seq_sel_force, seq_sel, check_aligned;
    logic               hold_history, tally, error_clear, dfe_enable, term_enable, tx_prbs;
    logic               slew;

    dq_ctrl #(.BITS(BITS)) control (
        .clk(clk), .rst_n(rst_n),
        .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_write(reg_write),
        .reg_read(reg_read), .reg_rdata(reg_rdata),
        .zq_code(zq_code), .zq_swap(zq_swap), .zq_strobe(zq_strobe), .zq_q(zq_q),
        .train_busy(train_busy), .train_done(train_done), .pattern15(pattern15),
        .command(command), .address(address), .operand(operand), .selects(selects),
        .seq_sync(seq_sync), .seq_cal(seq_cal), .seq_sel_force(seq_sel_force),
        .seq_sel(seq_sel), .check_aligned(check_aligned), .hold_history(hold_history),
        .tally(tally), .error_clear(error_clear), .dfe_enable(dfe_enable),
        .term_enable(term_enable), .tx_prbs(tx_prbs), .slew(slew),
        .read_data(read_data), .win_pass(win_pass), .searching(searching),
        .pending(pending), .eye_ok(eye_ok), .vref_walking(vref_walking),
        .vref_down(vref_down)
    );

    // -------------------------------------------------------------------------
    // Bits
    // -------------------------------------------------------------------------
    for (genvar b = 0; b < BITS; b++) begin : lane
        dq_slice bit_logic (
            .clk(clk), .rst_n(rst_n),
            .select(selects[b]), .command(command), .address(address), .operand(operand),
            .seq_sync(seq_sync), .seq_cal(seq_cal), .seq_sel_force(seq_sel_force),
            .seq_sel(seq_sel), .pattern15(pattern15), .check_aligned(check_aligned),
            .hold_history(hold_history), .tally(tally), .error_clear(error_clear),
            .dfe_enable(dfe_enable), .term_enable(term_enable), .tx_prbs(tx_prbs),
            .slew(slew),
            .read_data(read_data[16*b +: 16]), .win_pass(win_pass[b]),
            .searching(searching[b]), .pending(pending[b]), .eye_ok(eye_ok[b]),
            .vref_walking(vref_walking[b]), .vref_down(vref_down[b]),
            .rx_ck_div(rx_ck_div[b]), .rx_q(rx_q[8*b +: 8]),
            .tx_ck_div(tx_ck_div[b]), .tx_d(tx_d[8*b +: 8]),
            .rx_data(rx_data[16*b +: 16]), .tx_data(tx_data[16*b +: 16]),
            .rx_mix(rx_mix[26*b +: 26]), .tx_mix(tx_mix[26*b +: 26]),
            .vref(vref[6*b +: 6]), .dac_eh(dac_eh[8*b +: 8]), .dac_el(dac_el[8*b +: 8]),
            .dac_oh(dac_oh[8*b +: 8]), .dac_ol(dac_ol[8*b +: 8]),
            .sel_force(sel_force[b]), .sel(sel[b]), .cal(cal[b]), .dfe_en(dfe_en[b]),
            .term_en(term_en[b]), .sync(sync[b])
        );
    end

endmodule
