// -----------------------------------------------------------------------------
// rx_gear.sv   receive 2:1 stage and word delay line
// -----------------------------------------------------------------------------
// The deser word is taken on the falling edge of ck_div, in the middle of its
// cycle. Two words make a pair, which the word clock captures on the rising or
// falling edge at least a quarter word clock from the pair's update. Where the
// update falls follows from the timing word, counted from the last sync
// (load_offset is the update time after sync at code 0, in codes).
//
// Captured pairs enter a delay line without reset. The tap is chosen so that
// a pair keeps its place by its number from sync while the phase moves, and the
// output word starts at label 16 * (k - LATENCY + lev) + 2 * pos of the timing
// word held at sync. The line is deep enough for every levelization while a
// pair updates at most one word clock after its capture edge, which holds for
// the load offset's reset value and 8 UI of moves after sync.

module rx_gear #(
    parameter int DEPTH   = 9,
    parameter int LATENCY = 11
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        sync,
    input  logic        clear,
    input  logic        filled,
    input  logic        ck_div,
    input  logic [7:0]  q,
    input  logic [13:0] delay,
    input  logic [10:0] load_offset,
    output logic [15:0] raw,
    output logic [15:0] word
);

    // -------------------------------------------------------------------------
    // ck_div domain
    // -------------------------------------------------------------------------
    // clear is a copy of sync, which also holds the deser divider, so ck_div
    // is still while it is high and its release is safe
    logic        half;
    logic [7:0]  first;
    logic [15:0] pair;

    always_ff @(negedge ck_div or posedge clear) begin
        if (clear)
            half <= 1'b0;
        else
            half <= !half;
    end

    always_ff @(negedge ck_div) begin
        if (!half)
            first <= q;
        else
            pair <= {q, first};
    end

    // -------------------------------------------------------------------------
    // Capture edge
    // -------------------------------------------------------------------------
    logic [5:0]  sync_coarse, coarse_next;
    logic signed [15:0] offset, ahead;
    logic        fall_next, use_fall;
    logic [1:0]  pairs_late;
    int          depth_tap;

    // The edge choice and the tap are registered from the timing word one word
    // clock late, which the settling wait after each phase step covers.
    assign coarse_next = sync ? delay[13:8] : sync_coarse;

    // update time of a pair in codes after a word clock edge, bits 10:9
    assign offset    = $signed({2'b00, delay}) - $signed({2'b00, coarse_next, 8'd0})
                       + $signed({5'd0, load_offset});
    assign fall_next = offset[10] == offset[9];

    // word clocks from a pair's update to its capture
    assign ahead = (offset + 16'sd512) >>> 11;

    // both capture registers cross from ck_div with no logic in between
    logic [15:0] on_rise, on_fall, fall_held, captured;

    always_ff @(negedge clk)
        on_fall <= pair;

    assign captured = use_fall ? fall_held : on_rise;

    // -------------------------------------------------------------------------
    // Delay line
    // -------------------------------------------------------------------------
    // Pairs are shifted by the position before they enter the line, so the
    // line holds received words and one tap picks the levelization. Position
    // and tap are kept one-hot.
    logic [15:0]      line [DEPTH];
    logic [15:0]      last, shifted, picked;
    logic [7:0]       position;
    logic [DEPTH-1:0] tap;
    logic [2:0]       level;

    assign raw  = last;
    assign word = filled ? picked : 16'd0;

    always_comb begin
        shifted = '0;
        for (int k = 0; k < 8; k++)
            if (position[k])
                shifted = shifted | 16'({captured, last} >> (2 * k));
        picked = '0;
        for (int k = 0; k < DEPTH; k++)
            if (tap[k])
                picked = picked | line[k];
    end

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            sync_coarse <= '0;
            position    <= 8'd1;
            level       <= '0;
            pairs_late  <= 2'd1;
            use_fall    <= 1'b0;
            tap         <= '0;
        end else begin
            if (sync) begin
                sync_coarse <= delay[13:8];
                position    <= 8'd1 << delay[10:8];
                level       <= delay[13:11];
            end
            use_fall   <= fall_next;
            pairs_late <= (ahead < 0) ? 2'd0 : (ahead > 16'sd2) ? 2'd2 : ahead[1:0];
            tap        <= DEPTH'(1) << depth_tap;
        end
    end

    // tap of the word whose pair number the output takes now
    always_comb begin
        depth_tap = LATENCY - 3 - int'(level) - int'(pairs_late);
        if (depth_tap < 0)
            depth_tap = 0;
        if (depth_tap > DEPTH - 1)
            depth_tap = DEPTH - 1;
    end

    always_ff @(posedge clk) begin
        on_rise   <= pair;
        fall_held <= on_fall;
        last      <= captured;
        line[0]   <= shifted;
        for (int i = 1; i < DEPTH; i++)
            line[i] <= line[i - 1];
    end

endmodule
