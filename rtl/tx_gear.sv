// -----------------------------------------------------------------------------
// tx_gear.sv   transmit word delay line and 2:1 stage
// -----------------------------------------------------------------------------
// The mirror of rx_gear. Source words enter a delay line without reset, and the
// pair for the next serializer load is set up on the word-clock edge at least
// a quarter word clock from that load. load_offset is the time of a pair load
// after sync at code 0, in codes.
//
// ck_div takes both the rising-edge and the falling-edge copy of the pair with
// the edge choice on one falling edge, and sends the chosen pair, the low byte
// first, from the next one. tx_ser loads each byte on the following rise.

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

    // -------------------------------------------------------------------------
    // Launch edge
    // -------------------------------------------------------------------------
    logic [5:0]  sync_coarse, coarse_next;
    logic signed [15:0] offset, early_rise, early_fall, early;
    logic        rise_next, use_rise, launch_rise;
    logic [3:0]  pairs_back, pairs_early;
    int          depth_tap;

    // The edge choice and the tap are registered from the timing word one word
    // clock late, which the settling wait after each phase step covers.
    assign coarse_next = sync ? delay[13:8] : sync_coarse;
    assign offset      = $signed({2'b00, delay}) - $signed({2'b00, coarse_next, 8'd0})
                         + $signed({5'd0, load_offset});
    assign rise_next   = offset[10] != offset[9];
    assign early_rise  = (offset - 16'sd512) >>> 11;
    assign early_fall  = (offset - 16'sd1536) >>> 11;
    assign early       = rise_next ? early_rise : early_fall;
    assign pairs_early = (early < -16'sd1) ? 4'hf : (early > 16'sd1) ? 4'd1 : early[3:0];

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            sync_coarse <= '0;
            use_rise    <= 1'b0;
            launch_rise <= 1'b0;
            pairs_back  <= 4'(LATENCY - 1);
        end else begin
            if (sync)
                sync_coarse <= delay[13:8];
            use_rise    <= rise_next;
            launch_rise <= use_rise;
            pairs_back  <= pairs_early + {1'b0, coarse_next[5:3]} + 4'(LATENCY)
                           + {3'd0, coarse_next[2:0] != 3'd0} - 4'd1;
        end
    end

    // -------------------------------------------------------------------------
    // Delay line
    // -------------------------------------------------------------------------
    // Source words are shifted by the position before they enter the line, so
    // one tap picks the pair for the next load. Position and tap are kept
    // one-hot.
    logic [15:0]      line [DEPTH];
    logic [7:0]       position;
    logic [DEPTH-1:0] tap;
    logic [15:0]      last, shifted, picked, ahead, fall_held;

    always_comb begin
        depth_tap = int'(pairs_back) - 2;
        if (depth_tap < 0)
            depth_tap = 0;
        if (depth_tap > DEPTH - 1)
            depth_tap = DEPTH - 1;
    end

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
            position <= 8'd1;
            tap      <= '0;
        end else begin
            if (sync)
                position <= 8'd1 << delay[10:8];
            tap <= DEPTH'(1) << depth_tap;
        end
    end

    always_ff @(posedge clk) begin
        last    <= source;
        line[0] <= shifted;
        for (int i = 1; i < DEPTH; i++)
            line[i] <= line[i - 1];
        ahead <= filled ? picked : 16'd0;
    end

    always_ff @(negedge clk)
        fall_held <= ahead;

    // -------------------------------------------------------------------------
    // ck_div domain
    // -------------------------------------------------------------------------
    // Each pair crosses from a register on either edge of clk straight into a
    // register of its own, together with the edge choice made for it.
    logic        half, chosen_rise;
    logic [15:0] on_rise, on_fall;
    logic [7:0]  upper;

    always_ff @(negedge ck_div or posedge clear) begin
        if (clear) begin
            half  <= 1'b0;
            upper <= '0;
            d     <= '0;
        end else if (!half) begin
            d    <= upper;
            half <= 1'b1;
        end else begin
            {upper, d} <= chosen_rise ? on_rise : on_fall;
            half       <= 1'b0;
        end
    end

    always_ff @(negedge ck_div) begin
        if (!half) begin
            on_rise     <= ahead;
            on_fall     <= fall_held;
            chosen_rise <= launch_rise;
        end
    end

endmodule
