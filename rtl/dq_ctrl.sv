// -----------------------------------------------------------------------------
// dq_ctrl.sv   byte controller: registers, ZQ, training, slew, sums
// -----------------------------------------------------------------------------
module dq_ctrl #(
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

    // ZQ
    output logic [5:0]           zq_code,
    output logic                 zq_swap,
    output logic                 zq_strobe,
    input  logic                 zq_q,

    // training status
    output logic                 train_busy,
    output logic                 train_done,
    output logic                 pattern15,

    // register writes and reads of the slices
    output logic [BITS-1:0]      lane_write,
    output logic [2:0]           lane_address,
    output logic [13:0]          lane_data,
    output logic [3:0]           lane_read_address,
    input  logic [16*BITS-1:0]   lane_read_data,

    // byte settings
    output logic                 dfe_enable,
    output logic                 term_enable,
    output logic [7:0]           trim_words,
    output logic [10:0]          rx_load,
    output logic [10:0]          tx_load,
    output logic                 tx_prbs,
    output logic                 check_aligned,
    output logic                 error_clear,

    // training engine
    output logic                 phase_start,
    output logic                 judge,
    output logic                 step,
    output logic                 cancel,
    output logic                 search_limit,
    output logic                 train_start,
    output logic                 win_start,
    output logic                 hold_history,
    output logic                 trim_start,
    output logic                 trial,
    output logic                 trim_high,
    output logic [7:0]           trial_bit,
    output logic                 tally_clear,
    output logic                 tally,
    output logic                 trim_decide,
    output logic                 trim_end,
    output logic                 seq_cal,
    output logic                 seq_sel_force,
    output logic                 seq_sel,
    output logic                 seq_sync,
    input  logic [BITS-1:0]      win_pass,
    input  logic [BITS-1:0]      searching,
    input  logic [6*BITS-1:0]    vref,
    input  logic [32*BITS-1:0]   history,

    // phase slew
    output logic [BITS-1:0]      rx_slew,
    output logic [BITS-1:0]      tx_slew,
    output logic [13:0]          slew_value,
    input  logic [14*BITS-1:0]   rx_target,
    input  logic [14*BITS-1:0]   tx_target,
    input  logic [14*BITS-1:0]   rx_delay,
    input  logic [14*BITS-1:0]   tx_delay,

    // threshold DAC sums
    output logic [BITS-1:0]      dac_write,
    output logic [1:0]           dac_slicer,
    output logic [7:0]           dac_value,
    output logic                 dac_clipped,
    input  logic [32*BITS-1:0]   trims,
    input  logic [8*BITS-1:0]    residues
);

    // -------------------------------------------------------------------------
    // Registers
    // -------------------------------------------------------------------------
    logic        start, resync, busy, finished;
    logic [4:0]  step_enable, timed_out;
    logic [7:0]  tap, settle, zq_settle, vref_dwell, vref_dac_step;
    logic [5:0]  vref_low_limit, vref_high_limit;
    logic [5:0]  zq_register;
    logic [39:0] timeouts;
    logic [15:0] status, zq_status, global_data;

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

    assign train_start = start;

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

    always_ff @(posedge clk) begin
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
    // Training engine and alignment
    // -------------------------------------------------------------------------
    logic              align_go, align_done, align_aligned;
    logic [BITS-1:0]   align_group, align_valid, rx_idle, tx_idle, left_out;
    logic [BITS-1:0]   engine_write;
    logic [4*BITS-1:0] align_lags;
    logic [2:0]        align_target, engine_address, engine_bit;
    logic [13:0]       engine_data;
    logic [3:0]        engine_read_address;
    logic [8*BITS-1:0] flags;
    logic [6*BITS-1:0] vref_low, vref_high;
    logic [15:0]       selected_lane;
    logic [13:0]       engine_read_data;

    train_seq #(.BITS(BITS)) sequencer (
        .clk(clk), .rst_n(rst_n),
        .start(start), .resync(resync), .step_enable(step_enable), .dfe_en(dfe_enable),
        .settle(settle), .trim_words(trim_words), .vref_dwell(vref_dwell),
        .vref_dac_step(vref_dac_step), .vref_low_limit(vref_low_limit),
        .vref_high_limit(vref_high_limit),
        .timeouts(timeouts), .busy(busy), .finished(finished), .timed_out(timed_out),
        .sync(seq_sync), .cal(seq_cal), .sel_force(seq_sel_force), .sel(seq_sel),
        .pattern15(pattern15), .check_aligned(check_aligned),
        .zq_go(zq_go), .zq_cancel(zq_cancel), .zq_done(zq_done),
        .win_start(win_start), .phase_start(phase_start), .judge(judge), .step(step),
        .cancel(cancel), .search_limit(search_limit), .win_pass(win_pass),
        .searching(searching), .rx_idle(rx_idle),
        .trim_start(trim_start), .trial(trial), .trim_high(trim_high),
        .trial_bit(trial_bit), .tally_clear(tally_clear), .tally(tally),
        .trim_decide(trim_decide), .trim_end(trim_end),
        .lane_write(engine_write), .lane_address(engine_address), .lane_data(engine_data),
        .lane_read_address(engine_read_address), .lane_read_bit(engine_bit),
        .lane_read_data(engine_read_data), .vref(vref),
        .align_go(align_go), .hold_history(hold_history), .align_done(align_done),
        .align_aligned(align_aligned), .align_group(align_group),
        .align_lags(align_lags), .align_valid(align_valid),
        .flags(flags), .left_out(left_out), .vref_low(vref_low), .vref_high(vref_high)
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
    // Phase slew and threshold DAC sums
    // -------------------------------------------------------------------------
    phase_slew #(.BITS(BITS)) slew (
        .clk(clk), .rst_n(rst_n), .settle(settle),
        .rx_target(rx_target), .rx_delay(rx_delay), .tx_target(tx_target),
        .tx_delay(tx_delay), .rx_slew(rx_slew), .tx_slew(tx_slew),
        .slew_value(slew_value), .rx_idle(rx_idle), .tx_idle(tx_idle)
    );

    dac_adder #(.BITS(BITS)) adder (
        .clk(clk), .rst_n(rst_n), .tap(tap), .dfe_enable(dfe_enable),
        .trims(trims), .residues(residues), .dac_write(dac_write),
        .dac_slicer(dac_slicer), .dac_value(dac_value), .dac_clipped(dac_clipped)
    );

    // -------------------------------------------------------------------------
    // Slice registers: the host writes while the sequencer is idle, the
    // engine while it runs
    // -------------------------------------------------------------------------
    logic [2:0] lane_select;
    logic       host_lane;

    assign lane_select = 3'(reg_addr[7:4] - 4'd2);
    assign host_lane   = reg_addr[7:4] >= 4'd2 && reg_addr[7:4] < 4'(BITS + 2);

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            lane_write   <= '0;
            lane_address <= '0;
            lane_data    <= '0;
        end else if (busy) begin
            lane_write   <= engine_write;
            lane_address <= engine_address;
            lane_data    <= engine_data;
        end else begin
            lane_write <= '0;
            if (reg_write && host_lane && !reg_addr[3])
                lane_write[lane_select] <= 1'b1;
            lane_address <= reg_addr[2:0];
            lane_data    <= reg_wdata[13:0];
        end
    end

    // -------------------------------------------------------------------------
    // Read port: the slices register their own word, this stage picks one and
    // adds what the controller keeps of each bit. Lane reads while training
    // runs are the engine's.
    // -------------------------------------------------------------------------
    logic        read_asked, read_pending, read_lane;
    logic [2:0]  read_bit, selected_bit;
    logic [3:0]  host_read_address;
    logic [15:0] global_held, own_held;

    // The host address is registered before it meets the slices, because a
    // path from the byte's port through this block to a slice register does
    // not fit in a word clock. Reads take one clock more for it.
    always_ff @(posedge clk)
        host_read_address <= reg_addr[3:0];

    assign lane_read_address = busy ? engine_read_address : host_read_address;
    assign selected_bit      = busy ? engine_bit : read_bit;
    assign selected_lane     = lane_read_data[16*selected_bit +: 16];

    // The engine takes the picked word a clock later, from a register, because
    // its arithmetic on the word does not fit behind the slices' ports.
    always_ff @(posedge clk)
        engine_read_data <= selected_lane[13:0];

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            read_asked   <= 1'b0;
            read_pending <= 1'b0;
            read_lane    <= 1'b0;
            read_bit     <= '0;
            global_held  <= '0;
            own_held     <= '0;
            reg_rdata    <= '0;
        end else begin
            read_asked   <= reg_read;
            read_pending <= read_asked;
            if (reg_read) begin
                read_lane   <= host_lane;
                read_bit    <= lane_select;
                global_held <= global_data;
                case (reg_addr[3:0])
                    4'h8: own_held <= {4'd0, tx_idle[lane_select], left_out[lane_select], 2'd0,
                                       flags[8*lane_select +: 8]};
                    4'hc: own_held <= {2'b00, vref_high[6*lane_select +: 6], 2'b00,
                                       vref_low[6*lane_select +: 6]};
                    4'he: own_held <= {12'd0, align_lags[4*lane_select +: 4]};
                    default: own_held <= '0;
                endcase
            end
            if (read_pending)
                reg_rdata <= read_lane ? selected_lane | own_held : global_held;
        end
    end

endmodule
