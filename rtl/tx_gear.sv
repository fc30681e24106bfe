// -----------------------------------------------------------------------------
// tx_gear.sv   transmit word delay line, ring and 2:1 stage
// -----------------------------------------------------------------------------
// The mirror of rx_gear. Source words enter a delay line without reset, and the
// word clock writes each pair into a ring of eight entries, two entries to a
// pair, at a position chosen from the timing word so that the pair's low byte
// is at least AGE codes old at the source pins when ck_div takes it, with the
// load up to MARGIN codes either side of its estimate. load_offset is that
// estimate after sync at code 0, for the fall of ck_div one period before the
// one that takes the low byte.
//
// d takes one entry on each rise of ck_div, the low byte of a pair first, and
// tx_ser loads it on the next rise, a whole ck_div period later, so that d
// has that period less tx_ser's allowance to reach it. Pair k after sync starts at
// source label 16 * (k + 1 - LATENCY - lev) - 2 * pos of the timing word held
// at sync, where label 16 * j is bit 0 of the word taken on word clock j.

module tx_gear #(
    parameter int DEPTH   = 11,
    parameter int LATENCY = 4
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        sync,
    input  logic        clear,
    input  logic        filled,
    input  logic        ck_div,
    input  logic [15:0] source,
    input  logic [13:0] delay,
    input  logic [10:0] load_offset,
    output logic [7:0]  d
);

    // Least age of an entry when it is read, and the error of the estimate
    // allowed for: 128 codes of divider start spread, 16 of a phase step still
    // reaching the mixer and 16 of mixer nonlinearity. Both in codes at the
    // source pins.
    localparam int AGE    = 1536;
    localparam int MARGIN = 160;

    // the low byte is taken on the rise half a ck_div period (512 codes)
    // after the load
    localparam logic signed [15:0] LAG_BIAS = 16'(AGE - 512 + MARGIN);

    // -------------------------------------------------------------------------
    // Write position
    // -------------------------------------------------------------------------
    logic [5:0]         sync_coarse, coarse_next;
    logic signed [15:0] offset, lag_next;
    logic [1:0]         words, words_next, slot_next;
    logic [3:0]         write_slot;
    int                 depth_tap;

    assign coarse_next = sync ? delay[13:8] : sync_coarse;

    // load time of each pair, in codes after the word-clock edge of its number
    assign offset = $signed({2'b00, delay}) - $signed({2'b00, coarse_next, 8'd0})
                    + $signed({5'd0, load_offset});

    // word clocks from a pair's number to the word clock that writes it
    assign lag_next   = (offset - LAG_BIAS) >>> 11;
    assign words_next = sync ? 2'd0 : words + 2'd1;
    assign slot_next  = words_next + 2'd1 - lag_next[1:0];

    always_comb begin
        depth_tap = int'(lag_next) + int'(coarse_next[5:3]) + int'(coarse_next[2:0] != 3'd0)
                    + LATENCY - 3;
        if (depth_tap < 0)
            depth_tap = 0;
        if (depth_tap > DEPTH - 1)
            depth_tap = DEPTH - 1;
    end

    // -------------------------------------------------------------------------
    // Delay line
    // -------------------------------------------------------------------------
    // Source words are shifted by the position before they enter the line, so
    // one tap picks the pair to write. Position and tap are kept one-hot. Tap
    // and write position come from the same lag, so a pair written again after
    // the lag grows holds the same words.
    logic [15:0]      line [DEPTH];
    logic [7:0]       position;
    logic [DEPTH-1:0] tap;
    logic [15:0]      last, shifted, picked;

    // position 0 takes the older word whole, position p the older word's top
    // 2p bits below the newer word's low bits
    always_comb begin
        shifted = position[0] ? last : '0;
        for (int k = 1; k < 8; k++)
            if (position[k])
                shifted = shifted | 16'({source, last} >> (16 - 2 * k));
        picked = '0;
        for (int k = 0; k < DEPTH; k++)
            if (tap[k])
                picked = picked | line[k];
    end

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            sync_coarse <= '0;
            position    <= 8'd1;
        end else if (sync) begin
            sync_coarse <= delay[13:8];
            position    <= 8'd1 << delay[10:8];
        end
    end

    always_ff @(posedge clk) begin
        words      <= words_next;
        write_slot <= 4'd1 << slot_next;
        tap        <= DEPTH'(1) << depth_tap;
        last       <= source;
        line[0]    <= shifted;
        for (int i = 1; i < DEPTH; i++)
            line[i] <= line[i - 1];
    end

    // -------------------------------------------------------------------------
    // Ring, word-clock side
    // -------------------------------------------------------------------------
    // Every pair is written with zeros in reset, since d shows the ring. After
    // a sync the first two bytes come from before it.
    logic [15:0] ring [4];

    always_ff @(posedge clk) begin
        for (int s = 0; s < 4; s++)
            if (write_slot[s] || !rst_n)
                ring[s] <= filled ? picked : 16'd0;
    end

    // -------------------------------------------------------------------------
    // ck_div domain
    // -------------------------------------------------------------------------
    // d is a plain register, so that the bit clock's tree to it stays short.
    // The pointer starts on the high byte of the pair before pair 0. It moves
    // on each fall, and a copy taken on each rise picks the next byte a whole
    // period ahead, since the fall's pointer itself reaches d only half a
    // period before the rise.
    logic [2:0]  read_pointer, pointer_copy, next_entry;
    logic [15:0] read_pair;

    always_ff @(negedge ck_div or posedge clear) begin
        if (clear)
            read_pointer <= 3'd7;
        else
            read_pointer <= read_pointer + 3'd1;
    end

    always_ff @(posedge ck_div)
        pointer_copy <= read_pointer;

    assign next_entry = pointer_copy + 3'd1;
    assign read_pair  = ring[next_entry[2:1]];

    always_ff @(posedge ck_div)
        d <= next_entry[0] ? read_pair[15:8] : read_pair[7:0];

endmodule
