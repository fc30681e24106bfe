// -----------------------------------------------------------------------------
// train_seq.sv   training sequencer of the byte
// -----------------------------------------------------------------------------
// One sequencer steps every bit together and times every checker window. The
// slices keep their own walls, trims, VREF sweep and centring arithmetic, and
// the sequencer sends them one command a word clock. A step that times out
// aborts the bits, which put back the codes they started from.

module train_seq #(
    parameter int BITS = 8
) (
    input  logic              clk,
    input  logic              rst_n,

    // control and settings
    input  logic              start,
    input  logic              resync,
    input  logic [4:0]        step_enable,
    input  logic              dfe_en,
    input  logic [7:0]        settle,
    input  logic [7:0]        trim_words,
    input  logic [7:0]        vref_dwell,
    input  logic [7:0]        vref_dac_step,
    input  logic [5:0]        vref_low_limit,
    input  logic [5:0]        vref_high_limit,
    input  logic [39:0]       timeouts,
    output logic              busy,
    output logic              finished,
    output logic [4:0]        timed_out,

    // levels to every slice
    output logic              sync,
    output logic              cal,
    output logic              sel_force,
    output logic              sel,
    output logic              pattern15,
    output logic              check_aligned,
    output logic              hold_history,
    output logic              tally,

    // commands to the selected slices
    output logic [3:0]        command,
    output logic [3:0]        address,
    output logic [15:0]       operand,
    output logic [BITS-1:0]   selects,

    // status of every slice
    input  logic [BITS-1:0]   win_pass,
    input  logic [BITS-1:0]   searching,
    input  logic [BITS-1:0]   pending,
    input  logic [BITS-1:0]   eye_ok,
    input  logic [BITS-1:0]   vref_walking,
    input  logic [BITS-1:0]   vref_down,
    input  logic              slewing,

    // ZQ
    output logic              zq_go,
    output logic              zq_cancel,
    input  logic              zq_done,

    // word alignment
    output logic              align_go,
    input  logic              align_done,
    input  logic              align_aligned,
    input  logic [BITS-1:0]   align_group,
    input  logic [4*BITS-1:0] align_lags,
    output logic [BITS-1:0]   align_valid,
    output logic [BITS-1:0]   left_out
);

    import dq_bus::*;

    // -------------------------------------------------------------------------
    // States and constants
    // -------------------------------------------------------------------------
    localparam logic [3:0] INIT        = 4'd0;
    localparam logic [3:0] IDLE        = 4'd1;
    localparam logic [3:0] ZQ          = 4'd2;
    localparam logic [3:0] TRIM        = 4'd3;
    localparam logic [3:0] TRIM_OFF    = 4'd4;
    localparam logic [3:0] PHASE       = 4'd5;
    localparam logic [3:0] SYNC        = 4'd6;
    localparam logic [3:0] VREF_SWEEP  = 4'd7;
    localparam logic [3:0] ALIGN       = 4'd8;
    localparam logic [3:0] PHASE_FIX   = 4'd9;
    localparam logic [3:0] ALIGN_SNAP  = 4'd10;
    localparam logic [3:0] ALIGN_MOVE  = 4'd11;
    localparam logic [3:0] FINISH      = 4'd12;

    // steps inside a state
    localparam logic [2:0] START   = 3'd0;
    localparam logic [2:0] SETTLE  = 3'd1;
    localparam logic [2:0] WINDOW_WAIT = 3'd2;
    localparam logic [2:0] JUDGED  = 3'd3;
    localparam logic [2:0] COUNT   = 3'd4;
    localparam logic [2:0] WRITE_CODES = 3'd5;
    localparam logic [2:0] LEAVE   = 3'd6;

    localparam int STEP_ZQ    = 0;
    localparam int STEP_TRIM  = 1;
    localparam int STEP_PHASE = 2;
    localparam int STEP_VREF  = 3;
    localparam int STEP_ALIGN = 4;

    // word clocks held by sync, and for data to reach the checkers after sync
    // or a pattern change (delay line, checker lock and margin)
    localparam logic [7:0] SYNC_WORDS   = 8'd4;
    localparam logic [7:0] FLUSH_WORDS  = 8'd48;
    // words between a settled code and the first word sampled with it
    localparam logic [7:0] PIPE         = 8'd4;
    // from a window command to its result in every checker, the registers at
    // the controller's and the slices' edges included
    localparam logic [7:0] WINDOW_WORDS = 8'd12;
    // from a judge command to the slices' new search state
    localparam logic [7:0] JUDGE_WORDS  = 8'd4;
    // from a VREF command to the slices' new sweep status
    localparam logic [7:0] STATUS_WORDS = 8'd4;
    // a full round of the slices' threshold DAC sums, so the sums are back on the pins
    localparam logic [7:0] DAC_ROUND    = 8'd6;
    // one UI a round up to the 8 UI limit, and margin
    localparam logic [3:0] ROUNDS       = 4'd12;
    // codes the read-phase search may step before it gives up
    localparam logic [8:0] SEEK_LIMIT   = 9'd384;

    logic [3:0]  state;
    logic [2:0]  phase;
    logic        entered, waiting, wait_slew, turned, went_up, trim_high;
    logic [8:0]  wait_left;
    logic [15:0] timer;
    logic [2:0]  step_now;
    logic [3:0]  round;
    logic [8:0]  searched;
    logic [7:0]  trial_bit;
    logic        only_align;
    logic [BITS-1:0] running, excluded, moving;
    logic [7:0]  limit;
    logic        expired, abort, all_idle, none_down, any_walking;

    assign limit       = timeouts[8*step_now +: 8];
    assign expired     = timer[15:8] >= limit;
    assign abort       = waiting && expired && state != IDLE && state != INIT;
    assign all_idle    = (pending & running) == '0 && !slewing;
    assign none_down   = (vref_down & running) == '0;
    assign any_walking = (vref_walking & running) != '0;

    for (genvar b = 0; b < BITS; b++) begin : lagging
        assign moving[b] = align_group[b] && align_lags[4*b +: 4] != 4'd0;
    end

    // Every command goes to every slice but a VREF step, which goes to the
    // bits in the sweep, and an alignment move, to the lagging bits; running
    // holds both sets when the command is issued.
    assign selects = (command == VREF || command == MOVE) ? running : '1;

    // -------------------------------------------------------------------------
    // Sequencer
    // -------------------------------------------------------------------------
    always_ff @(posedge clk) begin
        if (!rst_n) begin
            state         <= INIT;
            phase         <= START;
            entered       <= 1'b0;
            waiting       <= 1'b0;
            wait_slew     <= 1'b0;
            turned        <= 1'b0;
            went_up       <= 1'b0;
            trim_high     <= 1'b1;
            wait_left     <= 9'(SYNC_WORDS);
            timer         <= '0;
            step_now      <= '0;
            round         <= '0;
            searched      <= '0;
            trial_bit     <= '0;
            only_align    <= 1'b0;
            running       <= '0;
            excluded      <= '0;
            busy          <= 1'b0;
            finished      <= 1'b0;
            timed_out     <= '0;
            sync          <= 1'b1;
            cal           <= 1'b0;
            sel_force     <= 1'b0;
            sel           <= 1'b0;
            pattern15     <= 1'b0;
            check_aligned <= 1'b0;
            hold_history  <= 1'b0;
            tally         <= 1'b0;
            command       <= NONE;
            address       <= '0;
            operand       <= '0;
            zq_go         <= 1'b0;
            zq_cancel     <= 1'b0;
            align_go      <= 1'b0;
            align_valid   <= '0;
            left_out      <= '0;
        end else begin
            command   <= NONE;
            zq_go     <= 1'b0;
            zq_cancel <= 1'b0;
            align_go  <= 1'b0;
            entered   <= 1'b0;

            // step timer and its time-out
            timer <= entered ? '0 : timer + 16'd1;
            if (abort) begin
                timed_out[step_now] <= 1'b1;
                command             <= ABORT;
                zq_cancel           <= 1'b1;
                tally               <= 1'b0;
                hold_history        <= 1'b0;
                waiting             <= 1'b0;
                wait_left           <= 9'd4;
                phase               <= LEAVE;
                // the read phase centres the bits that finished and puts the
                // rest back, and the VREF sweep centres the bits it can
                if (state == PHASE)
                    state <= PHASE_FIX;
                if (state == VREF_SWEEP)
                    phase <= WRITE_CODES;
            end else begin

            case (state)

                // start-up sync, so each divider starts on a known edge
                INIT: begin
                    if (wait_left != '0) begin
                        wait_left <= wait_left - 9'd1;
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
                        phase      <= START;
                        if (resync) begin
                            state     <= SYNC;
                            step_now  <= 3'(STEP_ALIGN);
                            sync      <= 1'b1;
                            wait_left <= 9'(SYNC_WORDS);
                        end else begin
                            excluded      <= '0;
                            left_out      <= '0;
                            pattern15     <= 1'b0;
                            check_aligned <= 1'b0;
                            command       <= WRITE;
                            address       <= W_CLEAR;
                            operand       <= 16'((1 << F_ABORT) | (1 << F_MOVE) | (1 << F_TRIM));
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
                        step_now <= 3'(STEP_ZQ);
                        if (step_enable[STEP_ZQ]) begin
                            zq_go   <= 1'b1;
                            waiting <= 1'b1;
                        end else begin
                            state   <= TRIM;
                            entered <= 1'b1;
                        end
                    end else if (!waiting && wait_left != '0) begin
                        wait_left <= wait_left - 9'd1;
                    end else if (!waiting || (zq_done && !zq_go)) begin
                        waiting   <= 1'b0;
                        trim_high <= 1'b1;
                        phase     <= START;
                        state     <= TRIM;
                        entered   <= 1'b1;
                    end
                end

                // -------------------------------------------------------------
                // 2 Slicer trims, preamp in cal, hi pair then lo pair
                // -------------------------------------------------------------
                TRIM: begin
                    if (entered) begin
                        step_now <= 3'(STEP_TRIM);
                        if (step_enable[STEP_TRIM]) begin
                            cal       <= 1'b1;
                            sel_force <= 1'b1;
                            sel       <= trim_high;
                            command   <= TRIM_START;
                            operand   <= {15'd0, trim_high};
                            trial_bit <= 8'h80;
                            waiting   <= 1'b1;
                            wait_left <= {1'b0, settle} + 9'(PIPE);
                            phase     <= SETTLE;
                        end else begin
                            state   <= PHASE;
                            phase   <= START;
                            entered <= 1'b1;
                        end
                    end else begin
                        case (phase)
                            // a trial code settles, then the decisions are tallied
                            SETTLE: begin
                                if (wait_left != '0) begin
                                    wait_left <= wait_left - 9'd1;
                                end else begin
                                    command   <= TALLY_CLEAR;
                                    wait_left <= {1'b0, trim_words};
                                    phase     <= COUNT;
                                end
                            end
                            COUNT: begin
                                if (wait_left != '0) begin
                                    tally     <= 1'b1;
                                    wait_left <= wait_left - 9'd1;
                                end else if (tally) begin
                                    tally <= 1'b0;
                                end else begin
                                    command <= TRIM_DECIDE;
                                    operand <= {8'd0, trim_words};
                                    phase   <= JUDGED;
                                end
                            end
                            JUDGED: begin
                                if (trial_bit == 8'h01) begin
                                    command <= TRIM_END;
                                    waiting <= 1'b0;
                                    phase   <= LEAVE;
                                end else begin
                                    trial_bit <= trial_bit >> 1;
                                    wait_left <= {1'b0, settle} + 9'(PIPE);
                                    phase     <= SETTLE;
                                end
                            end
                            default: begin
                                if (wait_left != '0) begin
                                    wait_left <= wait_left - 9'd1;
                                end else if (trim_high && dfe_en && !timed_out[STEP_TRIM]) begin
                                    trim_high <= 1'b0;
                                    entered   <= 1'b1;
                                end else begin
                                    trim_high <= 1'b1;
                                    cal       <= 1'b0;
                                    sel_force <= 1'b0;
                                    sel       <= 1'b0;
                                    wait_left <= {1'b0, settle} + 9'(DAC_ROUND);
                                    state     <= TRIM_OFF;
                                end
                            end
                        endcase
                    end
                end

                TRIM_OFF: begin
                    if (wait_left != '0) begin
                        wait_left <= wait_left - 9'd1;
                    end else begin
                        state   <= PHASE;
                        phase   <= START;
                        entered <= 1'b1;
                    end
                end

                // -------------------------------------------------------------
                // 3 Read phase on PRBS7
                // -------------------------------------------------------------
                PHASE: begin
                    if (entered) begin
                        step_now <= 3'(STEP_PHASE);
                        searched <= '0;
                        running  <= '1;
                        if (step_enable[STEP_PHASE]) begin
                            command   <= PHASE_START;
                            waiting   <= 1'b1;
                            wait_slew <= 1'b1;
                            wait_left <= 9'(PIPE);
                            phase     <= SETTLE;
                        end else begin
                            waiting   <= 1'b0;
                            wait_left <= '0;
                            phase     <= LEAVE;
                        end
                    end else begin
                        case (phase)
                            SETTLE: begin
                                if (wait_slew && !all_idle) begin
                                    wait_left <= 9'(PIPE);
                                end else if (wait_left != '0) begin
                                    wait_left <= wait_left - 9'd1;
                                end else begin
                                    wait_slew <= 1'b0;
                                    command   <= WINDOW;
                                    wait_left <= 9'(WINDOW_WORDS);
                                    phase     <= WINDOW_WAIT;
                                end
                            end
                            WINDOW_WAIT: begin
                                if (wait_left != '0) begin
                                    wait_left <= wait_left - 9'd1;
                                end else begin
                                    command   <= JUDGE;
                                    operand   <= {15'd0, searched >= SEEK_LIMIT};
                                    wait_left <= 9'(JUDGE_WORDS);
                                    phase     <= JUDGED;
                                end
                            end
                            JUDGED: begin
                                if (wait_left != '0) begin
                                    wait_left <= wait_left - 9'd1;
                                end else if (searching == '0) begin
                                    // every bit has its walls; centre them
                                    waiting <= 1'b0;
                                    state   <= PHASE_FIX;
                                end else begin
                                    command   <= STEP;
                                    searched  <= searched + 9'd1;
                                    wait_left <= {1'b0, settle} + 9'(PIPE);
                                    phase     <= SETTLE;
                                end
                            end
                            COUNT: begin
                                // the centres are loaded; wait for the slew
                                if (all_idle) begin
                                    wait_slew <= 1'b0;
                                    wait_left <= '0;
                                    phase     <= LEAVE;
                                end
                            end
                            default: begin
                                if (wait_left != '0) begin
                                    wait_left <= wait_left - 9'd1;
                                end else begin
                                    if (step_enable[STEP_PHASE])
                                        excluded <= ~eye_ok;
                                    if (step_enable[STEP_PHASE] || step_enable[STEP_ALIGN]) begin
                                        sync      <= 1'b1;
                                        wait_left <= 9'(SYNC_WORDS);
                                        state     <= SYNC;
                                    end else begin
                                        state   <= VREF_SWEEP;
                                        phase   <= START;
                                        entered <= 1'b1;
                                    end
                                end
                            end
                        endcase
                    end
                end

                // Each bit loads its centre, fail-to-pass plus half the eye
                // with carry, or puts back its start code and flags why.
                PHASE_FIX: begin
                    command   <= CENTRE;
                    wait_slew <= 1'b1;
                    state     <= PHASE;
                    phase     <= COUNT;
                end

                // sync once the phase codes are loaded, then flush
                SYNC: begin
                    if (wait_left != '0) begin
                        wait_left <= wait_left - 9'd1;
                    end else if (sync) begin
                        sync      <= 1'b0;
                        wait_left <= 9'(FLUSH_WORDS);
                    end else begin
                        state   <= only_align ? ALIGN : VREF_SWEEP;
                        phase   <= START;
                        entered <= 1'b1;
                    end
                end

                // -------------------------------------------------------------
                // 4 Vertical centring
                // -------------------------------------------------------------
                VREF_SWEEP: begin
                    if (entered) begin
                        step_now <= 3'(STEP_VREF);
                        if (step_enable[STEP_VREF] && excluded != '1) begin
                            running   <= ~excluded;
                            waiting   <= 1'b1;
                            went_up   <= 1'b0;
                            command   <= VREF;
                            address   <= V_BEGIN;
                            wait_left <= {1'b0, vref_dwell} + 9'(PIPE);
                            phase     <= SETTLE;
                        end else begin
                            waiting   <= 1'b0;
                            wait_left <= '0;
                            phase     <= LEAVE;
                        end
                    end else begin
                        case (phase)
                            SETTLE: begin
                                if (wait_left != '0) begin
                                    wait_left <= wait_left - 9'd1;
                                end else begin
                                    command   <= WINDOW;
                                    wait_left <= 9'(WINDOW_WORDS);
                                    phase     <= WINDOW_WAIT;
                                end
                            end
                            WINDOW_WAIT: begin
                                if (wait_left != '0) begin
                                    wait_left <= wait_left - 9'd1;
                                end else begin
                                    command   <= VREF;
                                    address   <= V_JUDGE;
                                    operand   <= {4'd0, vref_high_limit, vref_low_limit};
                                    wait_left <= 9'(STATUS_WORDS);
                                    phase     <= JUDGED;
                                end
                            end
                            JUDGED: begin
                                if (wait_left != '0)
                                    wait_left <= wait_left - 9'd1;
                                else
                                    phase <= WRITE_CODES;
                            end
                            // bits at their low wall turn once no bit walks
                            // down, and the first turn jumps several codes
                            WRITE_CODES: begin
                                command   <= VREF;
                                address   <= V_WRITE;
                                operand   <= {3'd0, none_down, vref_high_limit, vref_low_limit};
                                turned    <= none_down && !went_up;
                                went_up   <= went_up || none_down;
                                wait_left <= 9'(STATUS_WORDS);
                                phase     <= COUNT;
                            end
                            COUNT: begin
                                if (wait_left != '0) begin
                                    wait_left <= wait_left - 9'd1;
                                end else if (!waiting || !any_walking) begin
                                    waiting <= 1'b0;
                                    phase   <= START;
                                end else begin
                                    wait_left <= (turned ? 9'(vref_dwell) * 9'd3 : {1'b0, vref_dwell})
                                                 + 9'(PIPE);
                                    phase     <= SETTLE;
                                end
                            end
                            START: begin
                                // residues of the centred bits, then a dwell
                                command   <= VREF;
                                address   <= V_RESIDUE;
                                operand   <= {8'd0, vref_dac_step};
                                wait_left <= {1'b0, vref_dwell};
                                phase     <= LEAVE;
                            end
                            default: begin
                                if (wait_left != '0) begin
                                    wait_left <= wait_left - 9'd1;
                                end else begin
                                    state   <= ALIGN;
                                    phase   <= START;
                                    entered <= 1'b1;
                                end
                            end
                        endcase
                    end
                end

                // -------------------------------------------------------------
                // 5 Word alignment on PRBS15
                // -------------------------------------------------------------
                ALIGN: begin
                    if (entered) begin
                        step_now <= 3'(STEP_ALIGN);
                        round    <= '0;
                        if (step_enable[STEP_ALIGN] && excluded != '1) begin
                            pattern15     <= 1'b1;
                            check_aligned <= 1'b1;
                            running       <= ~excluded;
                            wait_left     <= 9'(FLUSH_WORDS);
                            waiting       <= 1'b1;
                            phase         <= START;
                        end else begin
                            state <= FINISH;
                        end
                    end else if (!waiting) begin
                        if (wait_left != '0)
                            wait_left <= wait_left - 9'd1;
                        else
                            state <= FINISH;
                    end else begin
                        case (phase)
                            // flush, then one window on every bit once its
                            // slew has settled
                            START: begin
                                if (wait_left != '0) begin
                                    wait_left <= wait_left - 9'd1;
                                end else begin
                                    wait_left <= 9'(PIPE);
                                    phase     <= SETTLE;
                                end
                            end
                            SETTLE: begin
                                if (!all_idle) begin
                                    wait_left <= 9'(PIPE);
                                end else if (wait_left != '0) begin
                                    wait_left <= wait_left - 9'd1;
                                end else begin
                                    command   <= WINDOW;
                                    wait_left <= 9'(WINDOW_WORDS);
                                    phase     <= WINDOW_WAIT;
                                end
                            end
                            default: begin
                                if (wait_left != '0) begin
                                    wait_left <= wait_left - 9'd1;
                                end else begin
                                    align_valid  <= win_pass & ~excluded;
                                    align_go     <= 1'b1;
                                    hold_history <= 1'b1;
                                    state        <= ALIGN_SNAP;
                                end
                            end
                        endcase
                    end
                end

                ALIGN_SNAP: begin
                    if (!waiting) begin
                        state <= FINISH;
                    end else if (align_done && !align_go) begin
                        hold_history <= 1'b0;
                        left_out     <= ~excluded & ~align_group;
                        if (align_aligned || align_group == '0) begin
                            waiting <= 1'b0;
                            state   <= FINISH;
                        end else if (round == ROUNDS) begin
                            timed_out[STEP_ALIGN] <= 1'b1;
                            waiting <= 1'b0;
                            state   <= FINISH;
                        end else begin
                            round   <= round + 4'd1;
                            running <= moving;
                            command <= MOVE;
                            wait_left <= 9'd4;
                            state   <= ALIGN_MOVE;
                        end
                    end
                end

                // each lagging bit one UI later, with carry, through the slew
                ALIGN_MOVE: begin
                    if (!waiting) begin
                        state <= FINISH;
                    end else if (wait_left != '0) begin
                        wait_left <= wait_left - 9'd1;
                    end else if (all_idle) begin
                        running   <= ~excluded;
                        wait_left <= 9'(FLUSH_WORDS);
                        phase     <= START;
                        state     <= ALIGN;
                    end
                end

                FINISH: begin
                    busy         <= 1'b0;
                    finished     <= 1'b1;
                    waiting      <= 1'b0;
                    running      <= '0;
                    tally        <= 1'b0;
                    hold_history <= 1'b0;
                    state        <= IDLE;
                end

                default: state <= IDLE;
            endcase
            end
        end
    end

endmodule
