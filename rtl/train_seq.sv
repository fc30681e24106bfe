// -----------------------------------------------------------------------------
// train_seq.sv   training sequencer of the byte
// -----------------------------------------------------------------------------
// Time-outs count in units of 64 word clocks. A step that times out cancels
// the bit engines, which put back the codes they started from.

module train_seq #(
    parameter int BITS = 8
) (
    input  logic            clk,
    input  logic            rst_n,

    // host
    input  logic            start,
    input  logic            resync,
    input  logic [4:0]      step_enable,
    input  logic            dfe_en,
    input  logic [7:0]      settle,
    input  logic [79:0]     timeouts,
    output logic            busy,
    output logic            finished,
    output logic [4:0]      timed_out,

    // analog controls
    output logic            sync,
    output logic            cal,
    output logic            sel_force,
    output logic            sel,
    output logic            pattern15,
    output logic            check_aligned,

    // ZQ engine
    output logic            zq_go,
    output logic            zq_cancel,
    input  logic            zq_done,

    // bit engines
    output logic [2:0]      cmd,
    output logic [BITS-1:0] go,
    output logic            cancel,
    input  logic [BITS-1:0] lane_done,
    input  logic [BITS-1:0] lane_passed,
    input  logic [BITS-1:0] phase_bad,
    output logic            trim_high,

    // alignment
    output logic            align_go,
    input  logic            align_done,
    input  logic            align_aligned,
    input  logic [BITS-1:0] align_group,
    input  logic [4*BITS-1:0] align_lags,
    output logic [BITS-1:0] align_valid,
    output logic [BITS-1:0] left_out
);

    // -------------------------------------------------------------------------
    // States and constants
    // -------------------------------------------------------------------------
    localparam logic [3:0] INIT         = 4'd0;
    localparam logic [3:0] IDLE         = 4'd1;
    localparam logic [3:0] ZQ           = 4'd2;
    localparam logic [3:0] TRIM         = 4'd3;
    localparam logic [3:0] TRIM_OFF     = 4'd4;
    localparam logic [3:0] PHASE        = 4'd5;
    localparam logic [3:0] SYNC         = 4'd6;
    localparam logic [3:0] VREF         = 4'd7;
    localparam logic [3:0] ALIGN        = 4'd8;
    localparam logic [3:0] ALIGN_CHECK  = 4'd9;
    localparam logic [3:0] ALIGN_SNAP   = 4'd10;
    localparam logic [3:0] ALIGN_MOVE   = 4'd11;
    localparam logic [3:0] FINISH       = 4'd12;

    localparam logic [2:0] CMD_TRIM  = 3'd1;
    localparam logic [2:0] CMD_PHASE = 3'd2;
    localparam logic [2:0] CMD_VREF  = 3'd3;
    localparam logic [2:0] CMD_MOVE  = 3'd4;
    localparam logic [2:0] CMD_CHECK = 3'd5;

    localparam int STEP_ZQ    = 0;
    localparam int STEP_TRIM  = 1;
    localparam int STEP_PHASE = 2;
    localparam int STEP_VREF  = 3;
    localparam int STEP_ALIGN = 4;

    // word clocks held by sync, and for data to reach the checkers after sync
    // or a pattern change (ring latency, checker lock and margin)
    localparam logic [7:0] SYNC_WORDS  = 8'd4;
    localparam logic [7:0] FLUSH_WORDS = 8'd48;
    // one UI a round up to the 8 UI limit, and margin
    localparam logic [3:0] ROUNDS      = 4'd12;

    logic [3:0]  state;
    logic        entered, waiting;
    logic [7:0]  wait_left;
    logic [21:0] timer;
    logic [2:0]  step;
    logic [3:0]  round;
    logic        only_align;
    logic [BITS-1:0] running, excluded;
    logic [15:0] limit;
    logic        expired, all_done;

    assign limit    = timeouts[16*step +: 16];
    assign expired  = timer[21:6] >= limit;
    assign all_done = &(lane_done | ~running);

    // -------------------------------------------------------------------------
    // Sequencer
    // -------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= INIT;
            entered       <= 1'b0;
            waiting       <= 1'b0;
            wait_left     <= SYNC_WORDS;
            timer         <= '0;
            step          <= '0;
            round         <= '0;
            only_align    <= 1'b0;
            running       <= '0;
            busy          <= 1'b0;
            finished      <= 1'b0;
            timed_out     <= '0;
            sync          <= 1'b1;
            cal           <= 1'b0;
            sel_force     <= 1'b0;
            sel           <= 1'b0;
            pattern15     <= 1'b0;
            check_aligned <= 1'b0;
            zq_go         <= 1'b0;
            zq_cancel     <= 1'b0;
            cmd           <= '0;
            go            <= '0;
            cancel        <= 1'b0;
            trim_high     <= 1'b1;
            excluded      <= '0;
            align_go      <= 1'b0;
            align_valid   <= '0;
            left_out      <= '0;
        end else begin
            zq_go    <= 1'b0;
            zq_cancel <= 1'b0;
            go       <= '0;
            cancel   <= 1'b0;
            align_go <= 1'b0;
            entered  <= 1'b0;

            // step timer and its time-out
            timer <= entered ? '0 : timer + 22'd1;
            if (waiting && expired && state != IDLE && state != INIT) begin
                timed_out[step] <= 1'b1;
                cancel          <= 1'b1;
                zq_cancel       <= 1'b1;
                waiting         <= 1'b0;
                wait_left       <= 8'd4;
            end

            case (state)

                // start-up sync, so each divider starts on a known edge
                INIT: begin
                    if (wait_left != '0) begin
                        wait_left <= wait_left - 8'd1;
                    end else begin
                        sync  <= 1'b0;
                        state <= IDLE;
                    end
                end

                IDLE: begin
                    if (start || resync) begin
                        busy       <= 1'b1;
                        finished   <= 1'b0;
                        only_align <= resync;
                        timed_out  <= '0;
                        if (resync) begin
                            state     <= SYNC;
                            step      <= 3'(STEP_ALIGN);
                            sync      <= 1'b1;
                            wait_left <= SYNC_WORDS;
                        end else begin
                            excluded      <= '0;
                            left_out      <= '0;
                            pattern15     <= 1'b0;
                            check_aligned <= 1'b0;
                            state         <= ZQ;
                        end
                        entered <= 1'b1;
                    end
                end

                // -------------------------------------------------------------
                // 1 ZQ
                // -------------------------------------------------------------
                ZQ: begin
                    if (entered) begin
                        step <= 3'(STEP_ZQ);
                        if (step_enable[STEP_ZQ]) begin
                            zq_go   <= 1'b1;
                            waiting <= 1'b1;
                        end else begin
                            state   <= TRIM;
                            entered <= 1'b1;
                        end
                    end else if (!waiting && wait_left != '0) begin
                        wait_left <= wait_left - 8'd1;
                    end else if (!waiting || (zq_done && !zq_go)) begin
                        waiting   <= 1'b0;
                        trim_high <= 1'b1;
                        state     <= TRIM;
                        entered   <= 1'b1;
                    end
                end

                // -------------------------------------------------------------
                // 2 Slicer trims, preamp in cal, hi pair then lo pair
                // -------------------------------------------------------------
                TRIM: begin
                    if (entered) begin
                        step <= 3'(STEP_TRIM);
                        if (step_enable[STEP_TRIM]) begin
                            cal       <= 1'b1;
                            sel_force <= 1'b1;
                            sel       <= trim_high;
                            cmd       <= CMD_TRIM;
                            go        <= '1;
                            running   <= '1;
                            waiting   <= 1'b1;
                        end else begin
                            state   <= PHASE;
                            entered <= 1'b1;
                        end
                    end else if (!waiting && wait_left != '0) begin
                        wait_left <= wait_left - 8'd1;
                    end else if (!waiting || (all_done && go == '0)) begin
                        waiting <= 1'b0;
                        if (trim_high && dfe_en && !timed_out[STEP_TRIM]) begin
                            trim_high <= 1'b0;
                            entered   <= 1'b1;
                        end else begin
                            trim_high <= 1'b1;
                            cal       <= 1'b0;
                            sel_force <= 1'b0;
                            sel       <= 1'b0;
                            wait_left <= settle + 8'd8;
                            state     <= TRIM_OFF;
                        end
                    end
                end

                TRIM_OFF: begin
                    if (wait_left != '0) begin
                        wait_left <= wait_left - 8'd1;
                    end else begin
                        state   <= PHASE;
                        entered <= 1'b1;
                    end
                end

                // -------------------------------------------------------------
                // 3 Read phase on PRBS7
                // -------------------------------------------------------------
                PHASE: begin
                    if (entered) begin
                        step <= 3'(STEP_PHASE);
                        if (step_enable[STEP_PHASE]) begin
                            cmd     <= CMD_PHASE;
                            go      <= '1;
                            running <= '1;
                            waiting <= 1'b1;
                        end else begin
                            wait_left <= '0;
                            waiting   <= 1'b0;
                        end
                    end else if (!waiting && wait_left != '0) begin
                        wait_left <= wait_left - 8'd1;
                    end else if (!waiting || (all_done && go == '0)) begin
                        waiting <= 1'b0;
                        if (step_enable[STEP_PHASE])
                            excluded <= phase_bad;
                        if (step_enable[STEP_PHASE] || step_enable[STEP_ALIGN]) begin
                            sync      <= 1'b1;
                            wait_left <= SYNC_WORDS;
                            state     <= SYNC;
                        end else begin
                            state   <= VREF;
                            entered <= 1'b1;
                        end
                    end
                end

                // sync once the phase codes are loaded, then flush
                SYNC: begin
                    if (wait_left != '0) begin
                        wait_left <= wait_left - 8'd1;
                    end else if (sync) begin
                        sync      <= 1'b0;
                        wait_left <= FLUSH_WORDS;
                    end else begin
                        state   <= only_align ? ALIGN : VREF;
                        entered <= 1'b1;
                    end
                end

                // -------------------------------------------------------------
                // 4 Vertical centring
                // -------------------------------------------------------------
                VREF: begin
                    if (entered) begin
                        step <= 3'(STEP_VREF);
                        if (step_enable[STEP_VREF] && excluded != '1) begin
                            cmd     <= CMD_VREF;
                            go      <= ~excluded;
                            running <= ~excluded;
                            waiting <= 1'b1;
                        end else begin
                            wait_left <= '0;
                            waiting   <= 1'b0;
                        end
                    end else if (!waiting && wait_left != '0) begin
                        wait_left <= wait_left - 8'd1;
                    end else if (!waiting || (all_done && go == '0)) begin
                        waiting <= 1'b0;
                        state   <= ALIGN;
                        entered <= 1'b1;
                    end
                end

                // -------------------------------------------------------------
                // 5 Word alignment on PRBS15
                // -------------------------------------------------------------
                ALIGN: begin
                    if (entered) begin
                        step <= 3'(STEP_ALIGN);
                        round <= '0;
                        if (step_enable[STEP_ALIGN] && excluded != '1) begin
                            pattern15     <= 1'b1;
                            check_aligned <= 1'b1;
                            wait_left     <= FLUSH_WORDS;
                            waiting       <= 1'b1;
                        end else begin
                            state <= FINISH;
                        end
                    end else if (!waiting) begin
                        if (wait_left != '0)
                            wait_left <= wait_left - 8'd1;
                        else
                            state <= FINISH;
                    end else if (wait_left != '0) begin
                        wait_left <= wait_left - 8'd1;
                    end else begin
                        cmd     <= CMD_CHECK;
                        go      <= ~excluded;
                        running <= ~excluded;
                        state   <= ALIGN_CHECK;
                    end
                end

                ALIGN_CHECK: begin
                    if (!waiting) begin
                        state <= FINISH;
                    end else if (all_done && go == '0) begin
                        align_valid <= lane_passed & ~excluded;
                        align_go    <= 1'b1;
                        state       <= ALIGN_SNAP;
                    end
                end

                ALIGN_SNAP: begin
                    if (!waiting) begin
                        state <= FINISH;
                    end else if (align_done && !align_go) begin
                        left_out <= ~excluded & ~align_group;
                        if (align_aligned || align_group == '0) begin
                            waiting <= 1'b0;
                            state   <= FINISH;
                        end else if (round == ROUNDS) begin
                            timed_out[STEP_ALIGN] <= 1'b1;
                            waiting <= 1'b0;
                            state   <= FINISH;
                        end else begin
                            round <= round + 4'd1;
                            cmd   <= CMD_MOVE;
                            for (int b = 0; b < BITS; b++) begin
                                go[b]      <= align_group[b] && align_lags[4*b +: 4] != 4'd0;
                                running[b] <= align_group[b] && align_lags[4*b +: 4] != 4'd0;
                            end
                            state <= ALIGN_MOVE;
                        end
                    end
                end

                ALIGN_MOVE: begin
                    if (!waiting) begin
                        state <= FINISH;
                    end else if (all_done && go == '0) begin
                        wait_left <= FLUSH_WORDS;
                        state     <= ALIGN;
                    end
                end

                FINISH: begin
                    busy     <= 1'b0;
                    finished <= 1'b1;
                    waiting  <= 1'b0;
                    running  <= '0;
                    state    <= IDLE;
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
