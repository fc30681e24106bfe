// -----------------------------------------------------------------------------
// bit_walls.sv   read-phase wall detector of one bit
// -----------------------------------------------------------------------------
// The training engine steps every searching bit by one code and judges each
// checker window; this block keeps the bit's own walls. Its outcome and walls
// are read by the engine, which loads the centre or puts back the start code.

module bit_walls (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        judge,
    input  logic        step,
    input  logic        cancel,
    input  logic        search_limit,
    input  logic        win_pass,
    input  logic [13:0] delay,
    output logic        searching,
    output logic [1:0]  outcome,
    output logic [8:0]  steps,
    output logic [13:0] fail_to_pass,
    output logic [13:0] pass_to_fail
);

    localparam logic [1:0] SEEK_FAIL = 2'd0;
    localparam logic [1:0] SEEK_PASS = 2'd1;
    localparam logic [1:0] IN_EYE    = 2'd2;

    // outcomes: wall found, eye too wide, no pass, no fail edge
    localparam logic [1:0] WALL    = 2'd0;
    localparam logic [1:0] WIDE    = 2'd1;
    localparam logic [1:0] NO_PASS = 2'd2;
    localparam logic [1:0] NO_EDGE = 2'd3;

    localparam int MIN_PASSES  = 16;
    localparam int GROUP       = 6;
    localparam int GROUP_FAILS = 4;
    localparam int MAX_EYE     = 128;

    logic [1:0] mode;
    logic [7:0] since;
    logic [4:0] passes, passes_now, passes_before;
    logic [4:0] recent_fails;
    logic [5:0] group_now;
    logic [2:0] group_fails;

    assign group_now     = {recent_fails, !win_pass};
    assign group_fails   = 3'($countones(group_now));
    // passes saturate, since only 16 of them are asked for
    assign passes_now    = passes + 5'(win_pass && passes != 5'd31);
    assign passes_before = passes_now - (5'(GROUP) - 5'(group_fails));

    // A wall is the first code of the first group of six codes with four
    // fails, after at least 16 passing codes. A group that comes sooner means
    // the first pass was a lucky one.
    logic group_full, wall, early_group, too_wide, out_of_reach, fresh_eye;

    assign group_full   = mode == IN_EYE && since + 8'd1 >= 8'(GROUP)
                          && group_fails >= 3'(GROUP_FAILS);
    assign wall         = group_full && passes_before >= 5'(MIN_PASSES);
    assign early_group  = group_full && !wall;
    assign too_wide     = mode == IN_EYE && !group_full && since > 8'(MAX_EYE + GROUP);
    assign out_of_reach = search_limit || delay == 14'h3fff;
    assign fresh_eye    = win_pass && (mode == SEEK_PASS || early_group);

    always_ff @(posedge clk) begin
        if (start) begin
            mode  <= SEEK_FAIL;
            steps <= '0;
        end else if (judge && searching) begin
            case (mode)
                SEEK_FAIL: if (!win_pass) mode <= SEEK_PASS;
                SEEK_PASS: if (win_pass) mode <= IN_EYE;
                default:   if (early_group && !fresh_eye) mode <= SEEK_PASS;
            endcase
            // a pass opens a candidate eye, and so does the pass after a group
            // that came too soon
            if (fresh_eye) begin
                since        <= 8'd1;
                passes       <= 5'd1;
                recent_fails <= '0;
            end else if (mode == IN_EYE) begin
                since        <= since + 8'd1;
                passes       <= passes_now;
                recent_fails <= group_now[4:0];
            end
        end else if (step && searching) begin
            steps <= steps + 9'd1;
        end
    end

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            searching    <= 1'b0;
            outcome      <= WALL;
            fail_to_pass <= '0;
            pass_to_fail <= '0;
        end else if (start) begin
            searching    <= 1'b1;
            fail_to_pass <= '0;
            pass_to_fail <= '0;
        end else if (cancel) begin
            searching <= 1'b0;
        end else if (judge && searching) begin
            if (wall) begin
                pass_to_fail <= delay - 14'(GROUP - 1);
                outcome      <= WALL;
                searching    <= 1'b0;
            end else if (too_wide) begin
                outcome   <= WIDE;
                searching <= 1'b0;
            end else if (out_of_reach) begin
                outcome   <= (mode == SEEK_PASS) ? NO_PASS : NO_EDGE;
                searching <= 1'b0;
            end else if (fresh_eye) begin
                fail_to_pass <= delay;
            end
        end
    end

endmodule
