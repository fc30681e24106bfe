// -----------------------------------------------------------------------------
// rx_gear.sv   receive ring, 2:1 stage and word delay line
// -----------------------------------------------------------------------------
// Deser words are written on the fall of ck_div into a ring of eight entries,
// two entries to a pair. The word clock reads a whole pair, chosen from the
// timing word so that the pair's last entry is at least AGE codes old at the
// source pins when the update lies up to MARGIN codes either side of its
// estimate (load_offset is that estimate after sync at code 0).
//
// Read pairs are shifted by the position into a delay line without reset, and
// the output word starts at label 16 * (k - LATENCY + lev) + 2 * pos of the
// timing word held at sync. The tap follows the read position, so a pair keeps
// its place by its number from sync while the phase moves later.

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

    // Least age of an entry when it is read, and the error of the estimate
    // allowed for: 128 codes of divider start spread, 16 of a phase step still
    // reaching the mixer and 16 of mixer nonlinearity. Both in codes at the
    // source pins.
    localparam int AGE    = 1536;
    localparam int MARGIN = 160;

    localparam logic signed [15:0] LAG_BIAS = 16'(AGE + MARGIN + 2047);

    // -------------------------------------------------------------------------
    // Ring, ck_div domain
    // -------------------------------------------------------------------------
    // clear is a copy of sync, which also holds the deser divider, so ck_div
    // is still while it is high and its release is safe
    logic [2:0] write_pointer;
    logic [7:0] ring [8];

    always_ff @(negedge ck_div or posedge clear) begin
        if (clear)
            write_pointer <= '0;
        else
            write_pointer <= write_pointer + 3'd1;
    end

    always_ff @(negedge ck_div)
        ring[write_pointer] <= q;

    // -------------------------------------------------------------------------
    // Read position
    // -------------------------------------------------------------------------
    logic [5:0]         sync_coarse, coarse_next;
    logic signed [15:0] offset, lag_next;
    logic [1:0]         words, words_next, slot_next;
    logic [3:0]         read_lag;
    logic [3:0]         read_slot;

    assign coarse_next = sync ? delay[13:8] : sync_coarse;

    // update time of each pair, in codes after the word-clock edge of its number
    assign offset = $signed({2'b00, delay}) - $signed({2'b00, coarse_next, 8'd0})
                    + $signed({5'd0, load_offset});

    // word clocks from a pair's number to the word clock that reads it
    assign lag_next   = (offset + LAG_BIAS) >>> 11;
    assign words_next = sync ? 2'd0 : words + 2'd1;
    assign slot_next  = words_next + 2'd1 - lag_next[1:0];

    always_ff @(posedge clk) begin
        words     <= words_next;
        read_lag  <= (lag_next < 0) ? 4'd0 : (lag_next > 16'sd15) ? 4'd15 : lag_next[3:0];
        read_slot <= 4'd1 << slot_next;
    end

    // The only paths from ck_div to clk run from a ring entry through this
    // pick and the position shift to last and line[0]. Both are continuous
    // assignments, because Icarus runs a loop in an always_comb again on every
    // ring write, which made the logic bench 1.6 times slower.
    logic [15:0] pair;

    assign pair = ({16{read_slot[0]}} & {ring[1], ring[0]})
                | ({16{read_slot[1]}} & {ring[3], ring[2]})
                | ({16{read_slot[2]}} & {ring[5], ring[4]})
                | ({16{read_slot[3]}} & {ring[7], ring[6]});

    // -------------------------------------------------------------------------
    // Delay line
    // -------------------------------------------------------------------------
    // Pairs are shifted by the position before they enter the line, so the
    // line holds received words and one tap picks the levelization. Position
    // and tap are kept one-hot.
    //
    // Each word carries the parity of its read lag. When the lag grows by one,
    // the pair read is the one read a word clock before, and the word that
    // enters the line then joins a pair with itself; the pick steps one word
    // older past it until the lag change has run through the tap.
    logic [15:0]      line [DEPTH];
    logic [DEPTH-1:0] odd, base, pick;
    logic [15:0]      last, shifted, picked;
    logic [7:0]       position;
    logic [2:0]       level;
    logic             here, older;
    int               depth_tap;

    assign raw  = last;
    assign word = filled ? picked : 16'd0;

    // tap of the word whose pair number the output takes after the next edge
    always_comb begin
        depth_tap = LATENCY - 1 - int'(level) - int'(read_lag);
        if (depth_tap < 0)
            depth_tap = 0;
        if (depth_tap > DEPTH - 1)
            depth_tap = DEPTH - 1;
        base = DEPTH'(1) << depth_tap;
    end

    assign here  = |(base & {odd[DEPTH-2:0], read_lag[0]});
    assign older = |(base & odd);

    assign shifted = ({16{position[0]}} & last)
                   | ({16{position[1]}} & {pair[1:0], last[15:2]})
                   | ({16{position[2]}} & {pair[3:0], last[15:4]})
                   | ({16{position[3]}} & {pair[5:0], last[15:6]})
                   | ({16{position[4]}} & {pair[7:0], last[15:8]})
                   | ({16{position[5]}} & {pair[9:0], last[15:10]})
                   | ({16{position[6]}} & {pair[11:0], last[15:12]})
                   | ({16{position[7]}} & {pair[13:0], last[15:14]});

    always_comb begin
        picked = '0;
        for (int k = 0; k < DEPTH; k++)
            if (pick[k])
                picked = picked | line[k];
    end

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            sync_coarse <= '0;
            position    <= 8'd1;
            level       <= '0;
        end else if (sync) begin
            sync_coarse <= delay[13:8];
            position    <= 8'd1 << delay[10:8];
            level       <= delay[13:11];
        end
    end

    always_ff @(posedge clk) begin
        last    <= pair;
        line[0] <= shifted;
        odd[0]  <= read_lag[0];
        for (int i = 1; i < DEPTH; i++) begin
            line[i] <= line[i - 1];
            odd[i]  <= odd[i - 1];
        end
        pick <= (here == read_lag[0] && older == read_lag[0]) ? base : base << 1;
    end

endmodule
