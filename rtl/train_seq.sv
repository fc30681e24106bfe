// -----------------------------------------------------------------------------
// train_seq.sv   training engine of the byte
// -----------------------------------------------------------------------------
// One engine steps every bit together and times every checker window. Each
// slice keeps its own read-phase walls and trim search; the VREF sweep, the
// centring and the alignment moves are worked out here, a bit at a time where
// they need a slice's registers. A step that times out cancels the bits, which
// get back the codes they started from.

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

    // slice controls
    output logic              sync,
    output logic              cal,
    output logic              sel_force,
    output logic              sel,
    output logic              pattern15,
    output logic              check_aligned,

    // ZQ
    output logic              zq_go,
    output logic              zq_cancel,
    input  logic              zq_done,

    // windows and the read-phase search
    output logic              win_start,
    output logic              phase_start,
    output logic              judge,
    output logic              step,
    output logic              cancel,
    output logic              search_limit,
    input  logic [BITS-1:0]   win_pass,
    input  logic [BITS-1:0]   searching,
    input  logic [BITS-1:0]   rx_idle,

    // trim search
    output logic              trim_start,
    output logic              trial,
    output logic              trim_high,
    output logic [7:0]        trial_bit,
    output logic              tally_clear,
    output logic              tally,
    output logic              trim_decide,
    output logic              trim_end,

    // slice registers, a bit at a time
    output logic [BITS-1:0]   lane_write,
    output logic [2:0]        lane_address,
    output logic [13:0]       lane_data,
    output logic [3:0]        lane_read_address,
    output logic [2:0]        lane_read_bit,
    input  logic [13:0]       lane_read_data,
    input  logic [6*BITS-1:0] vref,

    // word alignment
    output logic              align_go,
    output logic              hold_history,
    input  logic              align_done,
    input  logic              align_aligned,
    input  logic [BITS-1:0]   align_group,
    input  logic [4*BITS-1:0] align_lags,
    output logic [BITS-1:0]   align_valid,

    // per-bit results
    output logic [8*BITS-1:0] flags,
    output logic [BITS-1:0]   left_out,
    output logic [6*BITS-1:0] vref_low,
    output logic [6*BITS-1:0] vref_high
);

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
    localparam logic [3:0] VREF        = 4'd7;
    localparam logic [3:0] ALIGN       = 4'd8;
    localparam logic [3:0] PHASE_FIX   = 4'd9;
    localparam logic [3:0] ALIGN_SNAP  = 4'd10;
    localparam logic [3:0] ALIGN_MOVE  = 4'd11;
    localparam logic [3:0] FINISH      = 4'd12;

    // steps inside a state
    localparam logic [2:0] START   = 3'd0;
    localparam logic [2:0] SETTLE  = 3'd1;
    localparam logic [2:0] WINDOW  = 3'd2;
    localparam logic [2:0] JUDGED  = 3'd3;
    localparam logic [2:0] COUNT   = 3'd4;
    localparam logic [2:0] WRITE   = 3'd5;
    localparam logic [2:0] LEAVE   = 3'd6;

    localparam int STEP_ZQ    = 0;
    localparam int STEP_TRIM  = 1;
    localparam int STEP_PHASE = 2;
    localparam int STEP_VREF  = 3;
    localparam int STEP_ALIGN = 4;

    // flag bits of a lane
    localparam int F_NO_PASS   = 0;
    localparam int F_NARROW    = 1;
    localparam int F_WIDE      = 2;
    localparam int F_NO_EDGE   = 3;
    localparam int F_VREF_FAIL = 4;
    localparam int F_VREF_END  = 5;
    localparam int F_MOVE      = 6;
    localparam int F_ABORT     = 7;

    // outcomes of a slice's wall search
    localparam logic [1:0] WALL    = 2'd0;
    localparam logic [1:0] WIDE    = 2'd1;
    localparam logic [1:0] NO_PASS = 2'd2;

    // VREF sweep of a bit
    localparam logic [2:0] V_FIRST   = 3'd0;
    localparam logic [2:0] V_DOWN    = 3'd1;
    localparam logic [2:0] V_TURN    = 3'd2;
    localparam logic [2:0] V_UP      = 3'd3;
    localparam logic [2:0] V_MIDDLE  = 3'd4;
    localparam logic [2:0] V_DONE    = 3'd5;

    // slice registers
    localparam logic [2:0] W_RX      = 3'd0;
    localparam logic [2:0] W_VREF    = 3'd2;
    localparam logic [2:0] W_RESIDUE = 3'd7;
    localparam logic [3:0] R_RX      = 4'h0;
    localparam logic [3:0] R_FTP     = 4'ha;
    localparam logic [3:0] R_PTF     = 4'hb;
    localparam logic [3:0] R_SEARCH  = 4'hd;

    // word clocks held by sync, and for data to reach the checkers after sync
    // or a pattern change (delay line, checker lock and margin)
    localparam logic [7:0] SYNC_WORDS   = 8'd4;
    localparam logic [7:0] FLUSH_WORDS  = 8'd48;
    // words between a settled code and the first word sampled with it
    localparam logic [7:0] PIPE         = 8'd4;
    // from win_start to a window's result in every checker
    localparam logic [7:0] WINDOW_WORDS = 8'd10;
    // from judge to the slices' new search state
    localparam logic [7:0] JUDGE_WORDS  = 8'd2;
    // a full round of the threshold DAC adder, so the sums are back on the pins
    localparam logic [7:0] DAC_ROUND    = 8'd36;
    // one UI a round up to the 8 UI limit, and margin
    localparam logic [3:0] ROUNDS       = 4'd12;
    // codes the read-phase search may step before it gives up
    localparam logic [8:0] SEEK_LIMIT   = 9'd384;
    localparam int MIN_EYE = 26;
    localparam int MAX_EYE = 128;

    logic [3:0]  state;
    logic [2:0]  phase;
    logic        entered, waiting, wait_slew, turned;
    logic [8:0]  wait_left;
    logic [15:0] timer;
    logic [2:0]  step_now;
    logic [3:0]  round;
    logic [8:0]  searched;
    logic        only_align;
    logic [BITS-1:0] running, excluded, aborted;
    logic [7:0]  limit;
    logic        expired, abort, all_idle;

    assign limit        = timeouts[8*step_now +: 8];
    assign expired      = timer[15:8] >= limit;
    assign abort        = waiting && expired && state != IDLE && state != INIT;
    assign all_idle     = &(rx_idle | ~running);
    assign search_limit = searched >= SEEK_LIMIT;

    // -------------------------------------------------------------------------
    // A bit at a time: reads of a slice's registers and the write that follows
    // -------------------------------------------------------------------------
    // A read lands two word clocks after its address is set.
    logic [2:0]  bit_now;
    logic [3:0]  access;
    logic [1:0]  outcome;
    logic [8:0]  steps;
    logic [13:0] fail_to_pass, pass_to_fail, width;

    assign lane_read_bit = bit_now;
    assign width         = pass_to_fail - fail_to_pass;

    // -------------------------------------------------------------------------
    // VREF sweep, every bit together
    // -------------------------------------------------------------------------
    // The high wall holds the start code until the sweep up finds the wall,
    // so it serves for the jump back and for putting the start code back.
    logic [2:0]  vref_state [BITS];
    logic [5:0]  vref_now   [BITS];
    logic [BITS-1:0] vref_moved, vref_active, vref_walking, vref_down, vref_centred;
    logic [5:0]  now, low, high;
    logic [6:0]  sum;
    logic [2:0]  mode;
    logic        pass, moved;

    for (genvar b = 0; b < BITS; b++) begin : sweep
        assign vref_now[b]     = vref[6*b +: 6];
        assign vref_active[b]  = running[b] && vref_state[b] != V_DONE;
        assign vref_down[b]    = running[b] && (vref_state[b] == V_FIRST || vref_state[b] == V_DOWN);
        assign vref_walking[b] = vref_active[b] && vref_state[b] != V_MIDDLE;
    end

    // the bit served now
    assign now   = vref_now[bit_now];
    assign low   = vref_low[6*bit_now +: 6];
    assign high  = vref_high[6*bit_now +: 6];
    assign sum   = {1'b0, low} + {1'b0, high};
    assign mode  = vref_state[bit_now];
    assign pass  = win_pass[bit_now];
    assign moved = vref_moved[bit_now];

    // -------------------------------------------------------------------------
    // Sequencer
    // -------------------------------------------------------------------------
    always_ff @(posedge clk) begin
        if (!rst_n) begin
            state             <= INIT;
            phase             <= START;
            entered           <= 1'b0;
            waiting           <= 1'b0;
            wait_slew         <= 1'b0;
            turned            <= 1'b0;
            wait_left         <= 9'(SYNC_WORDS);
            timer             <= '0;
            step_now          <= '0;
            round             <= '0;
            searched          <= '0;
            only_align        <= 1'b0;
            running           <= '0;
            excluded          <= '0;
            aborted           <= '0;
            busy              <= 1'b0;
            finished          <= 1'b0;
            timed_out         <= '0;
            sync              <= 1'b1;
            cal               <= 1'b0;
            sel_force         <= 1'b0;
            sel               <= 1'b0;
            pattern15         <= 1'b0;
            check_aligned     <= 1'b0;
            zq_go             <= 1'b0;
            zq_cancel         <= 1'b0;
            win_start         <= 1'b0;
            phase_start       <= 1'b0;
            judge             <= 1'b0;
            step              <= 1'b0;
            cancel            <= 1'b0;
            trim_start        <= 1'b0;
            trial             <= 1'b0;
            trim_high         <= 1'b1;
            trial_bit         <= '0;
            tally_clear       <= 1'b0;
            tally             <= 1'b0;
            trim_decide       <= 1'b0;
            trim_end          <= 1'b0;
            lane_write        <= '0;
            lane_address      <= '0;
            lane_data         <= '0;
            lane_read_address <= '0;
            bit_now           <= '0;
            access            <= '0;
            outcome           <= '0;
            steps             <= '0;
            fail_to_pass      <= '0;
            pass_to_fail      <= '0;
            align_go          <= 1'b0;
            hold_history      <= 1'b0;
            align_valid       <= '0;
            flags             <= '0;
            left_out          <= '0;
            vref_low          <= '0;
            vref_high         <= '0;
            vref_centred      <= '0;
            vref_moved        <= '0;
            for (int b = 0; b < BITS; b++)
                vref_state[b] <= V_DONE;
        end else begin
            zq_go       <= 1'b0;
            zq_cancel   <= 1'b0;
            win_start   <= 1'b0;
            phase_start <= 1'b0;
            judge       <= 1'b0;
            step        <= 1'b0;
            cancel      <= 1'b0;
            trim_start  <= 1'b0;
            tally_clear <= 1'b0;
            trim_decide <= 1'b0;
            trim_end    <= 1'b0;
            lane_write  <= '0;
            align_go    <= 1'b0;
            entered     <= 1'b0;

            // step timer and its time-out
            timer <= entered ? '0 : timer + 16'd1;
            if (abort) begin
                timed_out[step_now] <= 1'b1;
                cancel              <= 1'b1;
                zq_cancel           <= 1'b1;
                trial               <= 1'b0;
                tally               <= 1'b0;
                hold_history        <= 1'b0;
                waiting             <= 1'b0;
                wait_left           <= 9'd4;
                phase               <= LEAVE;
                if (state == TRIM) begin
                    // the searched pair goes back to its reset code
                    trim_start <= 1'b1;
                    for (int b = 0; b < BITS; b++)
                        flags[8*b + F_ABORT] <= 1'b1;
                end
                if (state == PHASE) begin
                    aborted <= searching;
                    for (int b = 0; b < BITS; b++)
                        if (searching[b])
                            flags[8*b + F_ABORT] <= 1'b1;
                    bit_now <= '0;
                    access  <= '0;
                    state   <= PHASE_FIX;
                end
                if (state == VREF) begin
                    // a bit with both walls is centred, every other one goes
                    // back to its start code
                    for (int b = 0; b < BITS; b++) begin
                        vref_moved[b] <= vref_walking[b];
                        if (vref_walking[b]) begin
                            flags[8*b + F_ABORT] <= 1'b1;
                            vref_state[b] <= V_DONE;
                        end
                    end
                    bit_now <= '0;
                    phase   <= WRITE;
                end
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
                            for (int b = 0; b < BITS; b++) begin
                                flags[8*b + F_ABORT] <= 1'b0;
                                flags[8*b + F_MOVE]  <= 1'b0;
                            end
                            state <= ZQ;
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
                            cal        <= 1'b1;
                            sel_force  <= 1'b1;
                            sel        <= trim_high;
                            trim_start <= 1'b1;
                            trial      <= 1'b1;
                            trial_bit  <= 8'h80;
                            waiting    <= 1'b1;
                            wait_left  <= {1'b0, settle} + 9'(PIPE);
                            phase      <= SETTLE;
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
                                    tally_clear <= 1'b1;
                                    wait_left   <= {1'b0, trim_words};
                                    phase       <= COUNT;
                                end
                            end
                            COUNT: begin
                                if (wait_left != '0) begin
                                    tally     <= 1'b1;
                                    wait_left <= wait_left - 9'd1;
                                end else if (tally) begin
                                    tally <= 1'b0;
                                end else begin
                                    trim_decide <= 1'b1;
                                    phase       <= JUDGED;
                                end
                            end
                            JUDGED: begin
                                if (trial_bit == 8'h01) begin
                                    trim_end <= 1'b1;
                                    trial    <= 1'b0;
                                    waiting  <= 1'b0;
                                    phase    <= LEAVE;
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
                        aborted  <= '0;
                        running  <= '1;
                        if (step_enable[STEP_PHASE]) begin
                            for (int b = 0; b < BITS; b++) begin
                                flags[8*b + F_NO_PASS] <= 1'b0;
                                flags[8*b + F_NARROW]  <= 1'b0;
                                flags[8*b + F_WIDE]    <= 1'b0;
                                flags[8*b + F_NO_EDGE] <= 1'b0;
                                flags[8*b + F_ABORT]   <= 1'b0;
                            end
                            phase_start <= 1'b1;
                            waiting     <= 1'b1;
                            wait_slew   <= 1'b1;
                            wait_left   <= 9'(PIPE);
                            phase       <= SETTLE;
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
                                    win_start <= 1'b1;
                                    wait_left <= 9'(WINDOW_WORDS);
                                    phase     <= WINDOW;
                                end
                            end
                            WINDOW: begin
                                if (wait_left != '0) begin
                                    wait_left <= wait_left - 9'd1;
                                end else begin
                                    judge     <= 1'b1;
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
                                    bit_now <= '0;
                                    access  <= '0;
                                    state   <= PHASE_FIX;
                                end else begin
                                    step      <= 1'b1;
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
                                        for (int b = 0; b < BITS; b++)
                                            excluded[b] <= |{flags[8*b + F_ABORT], flags[8*b +: 4]};
                                    if (step_enable[STEP_PHASE] || step_enable[STEP_ALIGN]) begin
                                        sync      <= 1'b1;
                                        wait_left <= 9'(SYNC_WORDS);
                                        state     <= SYNC;
                                    end else begin
                                        state   <= VREF;
                                        phase   <= START;
                                        entered <= 1'b1;
                                    end
                                end
                            end
                        endcase
                    end
                end

                // Each bit's outcome, walls and timing word are read in turn,
                // and the centre, fail-to-pass plus half the eye with carry, or
                // the start code is written back. A read word arrives three
                // clocks after its address: the address and the slice's read
                // port are registered, and so is the controller's pick.
                PHASE_FIX: begin
                    access <= access + 4'd1;
                    case (access)
                        4'd0: lane_read_address <= R_SEARCH;
                        4'd3: begin
                            outcome           <= lane_read_data[10:9];
                            steps             <= lane_read_data[8:0];
                            lane_read_address <= R_FTP;
                        end
                        4'd6: begin
                            fail_to_pass      <= lane_read_data[13:0];
                            lane_read_address <= R_PTF;
                        end
                        4'd9: begin
                            pass_to_fail      <= lane_read_data[13:0];
                            lane_read_address <= R_RX;
                        end
                        4'd12: begin
                            lane_address <= W_RX;
                            lane_write[bit_now] <= 1'b1;
                            if (aborted[bit_now]) begin
                                lane_data <= lane_read_data[13:0] - 14'(steps);
                            end else if (outcome != WALL) begin
                                flags[8*bit_now + F_WIDE]    <= outcome == WIDE;
                                flags[8*bit_now + F_NO_PASS] <= outcome == NO_PASS;
                                flags[8*bit_now + F_NO_EDGE] <= outcome > NO_PASS;
                                lane_data <= lane_read_data[13:0] - 14'(steps);
                            end else if (width < 14'(MIN_EYE)) begin
                                flags[8*bit_now + F_NARROW] <= 1'b1;
                                lane_data <= lane_read_data[13:0] - 14'(steps);
                            end else if (width > 14'(MAX_EYE)) begin
                                flags[8*bit_now + F_WIDE] <= 1'b1;
                                lane_data <= lane_read_data[13:0] - 14'(steps);
                            end else begin
                                lane_data <= fail_to_pass + {1'b0, width[13:1]};
                            end
                        end
                        4'd13: begin
                            access  <= '0;
                            bit_now <= bit_now + 3'd1;
                            if (bit_now == 3'(BITS - 1)) begin
                                wait_slew <= 1'b1;
                                state     <= PHASE;
                                phase     <= COUNT;
                            end
                        end
                        default: ;
                    endcase
                end

                // sync once the phase codes are loaded, then flush
                SYNC: begin
                    if (wait_left != '0) begin
                        wait_left <= wait_left - 9'd1;
                    end else if (sync) begin
                        sync      <= 1'b0;
                        wait_left <= 9'(FLUSH_WORDS);
                    end else begin
                        state   <= only_align ? ALIGN : VREF;
                        phase   <= START;
                        entered <= 1'b1;
                    end
                end

                // -------------------------------------------------------------
                // 4 Vertical centring
                // -------------------------------------------------------------
                // Each bit walks down from its code to a fail, then, once no bit
                // walks down, every bit jumps back above its start and walks up.
                // A range end reached while passing counts as the wall.
                VREF: begin
                    if (entered) begin
                        step_now <= 3'(STEP_VREF);
                        if (step_enable[STEP_VREF] && excluded != '1) begin
                            running      <= ~excluded;
                            waiting      <= 1'b1;
                            vref_centred <= '0;
                            for (int b = 0; b < BITS; b++) begin
                                if (!excluded[b]) begin
                                    flags[8*b + F_VREF_FAIL] <= 1'b0;
                                    flags[8*b + F_VREF_END]  <= 1'b0;
                                    flags[8*b + F_ABORT]     <= 1'b0;
                                    vref_state[b]       <= V_FIRST;
                                    vref_low[6*b +: 6]  <= vref_now[b];
                                    vref_high[6*b +: 6] <= vref_now[b];
                                end
                            end
                            // the residue of the last centring goes first
                            lane_address <= W_RESIDUE;
                            lane_data    <= '0;
                            lane_write   <= ~excluded;
                            wait_left    <= {1'b0, vref_dwell} + 9'(PIPE);
                            phase        <= SETTLE;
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
                                    win_start <= 1'b1;
                                    wait_left <= 9'(WINDOW_WORDS);
                                    phase     <= WINDOW;
                                end
                            end
                            WINDOW: begin
                                if (wait_left != '0) begin
                                    wait_left <= wait_left - 9'd1;
                                end else begin
                                    bit_now <= '0;
                                    phase   <= JUDGED;
                                end
                            end
                            // each bit's window, a bit a clock
                            JUDGED: begin
                                bit_now                <= bit_now + 3'd1;
                                vref_moved[bit_now]    <= 1'b0;
                                if (running[bit_now]) begin
                                    case (mode)
                                        V_FIRST, V_DOWN: begin
                                            if (mode == V_FIRST && !pass) begin
                                                flags[8*bit_now + F_VREF_FAIL] <= 1'b1;
                                                vref_state[bit_now] <= V_DONE;
                                                vref_moved[bit_now] <= 1'b1;
                                            end else if (!pass || now == vref_low_limit) begin
                                                if (pass)
                                                    flags[8*bit_now + F_VREF_END] <= 1'b1;
                                                vref_low[6*bit_now +: 6] <= pass ? now : now + 6'd1;
                                                vref_state[bit_now] <= V_TURN;
                                            end else begin
                                                vref_state[bit_now] <= V_DOWN;
                                                vref_moved[bit_now] <= 1'b1;
                                            end
                                        end
                                        V_UP: begin
                                            if (!pass || now == vref_high_limit) begin
                                                if (pass)
                                                    flags[8*bit_now + F_VREF_END] <= 1'b1;
                                                vref_high[6*bit_now +: 6] <= pass ? now : now - 6'd1;
                                                vref_state[bit_now] <= V_MIDDLE;
                                            end else begin
                                                vref_moved[bit_now] <= 1'b1;
                                            end
                                        end
                                        default: ;
                                    endcase
                                end
                                if (bit_now == 3'(BITS - 1)) begin
                                    turned <= 1'b0;
                                    phase  <= WRITE;
                                end
                            end
                            // new codes go to the slices a bit a clock; bits at
                            // their low wall turn once no bit walks down, and a
                            // bit with both walls gets the middle of its range
                            WRITE: begin
                                bit_now      <= bit_now + 3'd1;
                                lane_address <= W_VREF;
                                if (mode == V_MIDDLE || (mode == V_TURN && vref_down == '0
                                                         && high == vref_high_limit)) begin
                                    if (mode == V_TURN)
                                        flags[8*bit_now + F_VREF_END] <= 1'b1;
                                    lane_write[bit_now]   <= 1'b1;
                                    lane_data             <= {8'd0, sum[6:1]};
                                    vref_state[bit_now]   <= V_DONE;
                                    vref_centred[bit_now] <= 1'b1;
                                end else if (mode == V_TURN && vref_down == '0) begin
                                    lane_write[bit_now] <= 1'b1;
                                    lane_data           <= {8'd0, high + 6'd1};
                                    vref_state[bit_now] <= V_UP;
                                    turned              <= 1'b1;
                                end else if (moved) begin
                                    lane_write[bit_now] <= 1'b1;
                                    lane_data <= {8'd0, (mode == V_DOWN) ? now - 6'd1
                                                       : (mode == V_UP) ? now + 6'd1 : high};
                                end
                                if (bit_now == 3'(BITS - 1))
                                    phase <= COUNT;
                            end
                            COUNT: begin
                                // a sweep that turned back jumps several codes
                                if (!waiting || vref_walking == '0) begin
                                    waiting <= 1'b0;
                                    bit_now <= '0;
                                    phase   <= START;
                                end else begin
                                    wait_left <= (turned ? 9'(vref_dwell) * 9'd3 : {1'b0, vref_dwell})
                                                 + 9'(PIPE);
                                    phase     <= SETTLE;
                                end
                            end
                            START: begin
                                // residues of the centred bits, then a dwell
                                bit_now <= bit_now + 3'd1;
                                if (vref_centred[bit_now]) begin
                                    lane_write[bit_now] <= 1'b1;
                                    lane_address        <= W_RESIDUE;
                                    lane_data           <= sum[0]
                                                           ? {6'd0, 8'((vref_dac_step + 8'd1) >> 1)} : 14'd0;
                                end
                                if (bit_now == 3'(BITS - 1)) begin
                                    wait_left <= {1'b0, vref_dwell};
                                    phase     <= LEAVE;
                                end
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
                                    win_start <= 1'b1;
                                    wait_left <= 9'(WINDOW_WORDS);
                                    phase     <= WINDOW;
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
                            round <= round + 4'd1;
                            for (int b = 0; b < BITS; b++)
                                running[b] <= align_group[b] && align_lags[4*b +: 4] != 4'd0;
                            bit_now <= '0;
                            access  <= '0;
                            state   <= ALIGN_MOVE;
                        end
                    end
                end

                // one UI later a round for each lagging bit, with carry
                ALIGN_MOVE: begin
                    access <= access + 4'd1;
                    case (access)
                        4'd0: lane_read_address <= R_RX;
                        4'd3: begin
                            if (running[bit_now]) begin
                                flags[8*bit_now + F_MOVE] <= lane_read_data[13:0] > 14'd16383 - 14'd128;
                                if (lane_read_data[13:0] <= 14'd16383 - 14'd128) begin
                                    lane_write[bit_now] <= 1'b1;
                                    lane_address        <= W_RX;
                                    lane_data           <= lane_read_data[13:0] + 14'd128;
                                end
                            end
                        end
                        4'd4: begin
                            access  <= '0;
                            bit_now <= bit_now + 3'd1;
                            if (bit_now == 3'(BITS - 1)) begin
                                wait_left <= 9'd4;
                                access    <= 4'd5;
                            end
                        end
                        4'd5: begin
                            access <= 4'd5;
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
                        default: ;
                    endcase
                end

                FINISH: begin
                    busy         <= 1'b0;
                    finished     <= 1'b1;
                    waiting      <= 1'b0;
                    running      <= '0;
                    trial        <= 1'b0;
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
