// -----------------------------------------------------------------------------
// dq_ctrl.sv   byte controller: registers, ZQ, training, alignment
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

    // commands to the selected slices
    output logic [3:0]           command,
    output logic [3:0]           address,
    output logic [15:0]          operand,
    output logic [BITS-1:0]      selects,

    // levels to every slice
    output logic                 seq_sync,
    output logic                 seq_cal,
    output logic                 seq_sel_force,
    output logic                 seq_sel,
    output logic                 check_aligned,
    output logic                 hold_history,
    output logic                 tally,
    output logic                 error_clear,
    output logic                 dfe_enable,
    output logic                 term_enable,
    output logic                 tx_prbs,
    output logic                 slew,

    // from every slice
    input  logic [16*BITS-1:0]   read_data,
    input  logic [BITS-1:0]      win_pass,
    input  logic [BITS-1:0]      searching,
    input  logic [BITS-1:0]      pending,
    input  logic [BITS-1:0]      eye_ok,
    input  logic [BITS-1:0]      vref_walking,
    input  logic [BITS-1:0]      vref_down
);

    import dq_bus::*;

    // -------------------------------------------------------------------------
    // Registers
    // -------------------------------------------------------------------------
    logic        start, resync, busy, finished;
    logic [4:0]  step_enable, timed_out;
    logic [7:0]  settle, zq_settle, vref_dwell, vref_dac_step, trim_words;
    logic [5:0]  vref_low_limit, vref_high_limit;
    logic [5:0]  zq_register;
    logic [7:0]  read_address;
    logic [39:0] timeouts;
    logic [15:0] status, zq_status, global_data;

    logic        zq_active, zq_swap_now, zq_strobe_now, zq_done, zq_result_we;
    logic        zq_end, zq_stuck;
    logic [5:0]  zq_trial, zq_result, zq_straight, zq_swapped;

    dq_regs registers (
        .clk(clk), .rst_n(rst_n),
        .write(reg_write), .address(reg_addr), .read_address(read_address),
        .write_data(reg_wdata), .busy(busy),
        .start(start), .resync(resync), .error_clear(error_clear),
        .step_enable(step_enable), .dfe_enable(dfe_enable),
        .term_enable(term_enable), .zq_code(zq_register), .settle(settle),
        .zq_settle(zq_settle), .vref_dwell(vref_dwell), .vref_dac_step(vref_dac_step),
        .vref_low_limit(vref_low_limit), .vref_high_limit(vref_high_limit),
        .trim_words(trim_words),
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
    // Sequencer and alignment
    // -------------------------------------------------------------------------
    logic              slewing, align_go, align_done, align_aligned, align_reading;
    logic [BITS-1:0]   align_group, align_valid, left_out, seq_selects;
    logic [4*BITS-1:0] align_lags;
    logic [2:0]        align_target, align_bit;
    logic [3:0]        seq_command, seq_address, align_address;
    logic [15:0]       seq_operand, engine_read_data;

    train_seq #(.BITS(BITS)) sequencer (
        .clk(clk), .rst_n(rst_n),
        .start(start), .resync(resync), .step_enable(step_enable), .dfe_en(dfe_enable),
        .settle(settle), .trim_words(trim_words), .vref_dwell(vref_dwell),
        .vref_dac_step(vref_dac_step), .vref_low_limit(vref_low_limit),
        .vref_high_limit(vref_high_limit), .timeouts(timeouts),
        .busy(busy), .finished(finished), .timed_out(timed_out),
        .sync(seq_sync), .cal(seq_cal), .sel_force(seq_sel_force), .sel(seq_sel),
        .pattern15(pattern15), .check_aligned(check_aligned), .hold_history(hold_history),
        .tally(tally),
        .command(seq_command), .address(seq_address), .operand(seq_operand),
        .selects(seq_selects),
        .win_pass(win_pass), .searching(searching), .pending(pending), .eye_ok(eye_ok),
        .vref_walking(vref_walking), .vref_down(vref_down), .slewing(slewing),
        .zq_go(zq_go), .zq_cancel(zq_cancel), .zq_done(zq_done),
        .align_go(align_go), .align_done(align_done), .align_aligned(align_aligned),
        .align_group(align_group), .align_lags(align_lags), .align_valid(align_valid),
        .left_out(left_out)
    );

    word_align #(.BITS(BITS)) alignment (
        .clk(clk), .rst_n(rst_n), .go(align_go), .valid(align_valid),
        .reading(align_reading), .read_address(align_address), .read_bit(align_bit),
        .read_data(engine_read_data), .done(align_done), .group(align_group),
        .lags(align_lags), .target(align_target), .aligned(align_aligned)
    );

    assign train_busy = busy;
    assign train_done = finished;
    assign status = {3'd0, timed_out, zq_stuck, zq_end, align_target, pattern15, finished, busy};

    // -------------------------------------------------------------------------
    // Commands to the slices, registered at the block's edge: the sequencer's
    // while it runs, else the host's register writes of one slice and the
    // byte's settings that every slice keeps a copy of. The host's read
    // address goes straight into the register, so host reads keep their
    // latency, and the sequencer's commands and reads take one clock more.
    // -------------------------------------------------------------------------
    logic [2:0]      lane_select;
    logic            host_lane, lane_write, copy_write;
    logic [3:0]      copy_address;

    assign lane_select = 3'(reg_addr[7:4] - 4'd2);
    assign host_lane   = reg_addr[7:4] >= 4'd2 && reg_addr[7:4] < 4'(BITS + 2);
    assign lane_write  = reg_write && host_lane && !reg_addr[3];

    always_comb begin
        copy_write   = reg_write && !busy;
        copy_address = W_TAP;
        case (reg_addr)
            8'h02:   copy_address = W_TAP;
            8'h09:   copy_address = W_RX_LOAD;
            8'h0a:   copy_address = W_TX_LOAD;
            default: copy_write   = 1'b0;
        endcase
    end

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            command <= NONE;
            address <= '0;
            operand <= '0;
            selects <= '0;
        end else if (busy) begin
            command <= seq_command;
            address <= align_reading ? align_address : seq_address;
            operand <= seq_operand;
            selects <= seq_selects;
        end else begin
            command <= (lane_write || copy_write) ? WRITE : NONE;
            address <= copy_write ? copy_address : reg_addr[3:0];
            operand <= reg_wdata;
            selects <= copy_write ? '1 : lane_write ? BITS'(1) << lane_select : '0;
        end
    end

    // -------------------------------------------------------------------------
    // Slew of the timing words
    // -------------------------------------------------------------------------
    // Every slice steps each timing word off its target by 16 codes or fewer
    // on one strobe, and the next strobe waits for the settling time. A target
    // changed by a command shows in pending three clocks after the command
    // leaves this block, so the words count as moving from the command on.
    localparam logic [7:0] MIN_GAP = 8'd4;

    logic [7:0] slew_wait;
    logic [2:0] recent;
    logic       changing;

    function automatic logic moves_target(input logic [3:0] kind, input logic [3:0] where);
        moves_target = (kind == WRITE && (where == R_RX || where == R_TX))
                       || kind == CENTRE || kind == MOVE || kind == ABORT;
    endfunction

    assign changing = moves_target(command, address)
                      || (busy && moves_target(seq_command, seq_address));
    assign slewing  = slew || slew_wait != '0 || recent != '0 || changing;

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            slew      <= 1'b0;
            slew_wait <= '0;
            recent    <= '0;
        end else begin
            slew   <= 1'b0;
            recent <= changing ? 3'd4 : (recent != '0) ? recent - 3'd1 : 3'd0;
            if (slew_wait != '0) begin
                slew_wait <= slew_wait - 8'd1;
            end else if (pending != '0 && !slew) begin
                slew      <= 1'b1;
                slew_wait <= (settle > MIN_GAP) ? settle : MIN_GAP;
            end
        end
    end

    // -------------------------------------------------------------------------
    // Read port: the slices give their word for the broadcast address, this
    // stage picks one and adds what the controller keeps of each bit. Lane
    // reads while training runs are the engine's. The host's address is
    // registered before any read logic, and the word still lands on the
    // second rising edge after reg_read.
    // -------------------------------------------------------------------------
    logic        read_asked, read_pending, read_lane, own_only;
    logic [2:0]  read_bit, selected_bit;
    logic [15:0] global_held, own_held, selected_lane;

    assign selected_bit  = busy ? align_bit : read_bit;
    assign selected_lane = read_data[16*selected_bit +: 16];

    // the alignment takes the picked word a clock later, from a register
    always_ff @(posedge clk)
        engine_read_data <= selected_lane;

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            read_asked   <= 1'b0;
            read_pending <= 1'b0;
            read_lane    <= 1'b0;
            own_only     <= 1'b0;
            read_bit     <= '0;
            read_address <= '0;
            global_held  <= '0;
            own_held     <= '0;
            reg_rdata    <= '0;
        end else begin
            read_asked   <= reg_read;
            read_pending <= read_asked;
            if (reg_read) begin
                read_lane    <= host_lane;
                read_bit     <= lane_select;
                read_address <= reg_addr;
            end
            if (read_asked) begin
                global_held <= global_data;
                own_only    <= read_address[3:1] == 3'b111;
                case (read_address[3:0])
                    R_FLAGS:       own_held <= {5'd0, left_out[read_bit], 10'd0};
                    R_HISTORY_LOW: own_held <= {12'd0, align_lags[4*read_bit +: 4]};
                    default:       own_held <= '0;
                endcase
            end
            if (read_pending)
                reg_rdata <= !read_lane ? global_held
                           : own_only ? own_held : selected_lane | own_held;
        end
    end

endmodule
