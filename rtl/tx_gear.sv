// -----------------------------------------------------------------------------
// tx_gear.sv   transmit 2:1 stage and word-clock launch
// -----------------------------------------------------------------------------
// The mirror of rx_gear. Source words enter a ring numbered from sync, and the
// pair for the next serializer load is set up on the word-clock edge at least
// a quarter word clock from that load. ck_div takes the pair on its falling
// edge, the low byte first, and tx_ser loads each byte on its next rise.
// load_offset is the time of a pair load after sync at code 0, in codes.

module tx_gear #(
    parameter int LATENCY = 4
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        fall_rst_n,
    input  logic        sync,
    input  logic        clear,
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
    logic [3:0]  count;
    logic signed [15:0] offset, early_rise, early_fall, early;
    logic        rise_next, use_rise, launch_rise;
    logic [3:0]  pairs_early, pairs_back;

    // The edge choice and the ring index are registered from the timing word
    // one word clock late, which the settling wait after each phase step covers.
    assign coarse_next = sync ? delay[13:8] : sync_coarse;
    assign offset      = $signed({2'b00, delay}) - $signed({2'b00, coarse_next, 8'd0})
                         + $signed({5'd0, load_offset});
    assign rise_next   = offset[10] != offset[9];
    assign early_rise  = (offset - 16'sd512) >>> 11;
    assign early_fall  = (offset - 16'sd1536) >>> 11;
    assign early       = rise_next ? early_rise : early_fall;

    assign pairs_early = (early < -16'sd1) ? 4'hf : (early > 16'sd4) ? 4'd4 : early[3:0];

    // -------------------------------------------------------------------------
    // Ring of source words
    // -------------------------------------------------------------------------
    logic [15:0] ring [16];
    logic [3:0]  older;
    logic [2:0]  position;
    logic [31:0] two_words;
    logic [4:0]  shift;
    logic [15:0] ahead, fall_held, hold;

    assign position   = sync_coarse[2:0];
    assign older      = count - pairs_back;
    assign two_words  = {ring[older + 4'd1], ring[older]};
    assign shift      = (position == 3'd0) ? 5'd0 : 5'd16 - {1'b0, position, 1'b0};
    // ahead was set up under last cycle's edge choice, so the choice is held
    // with it; otherwise a change of edge shows one pair a cycle early
    assign hold       = launch_rise ? ahead : fall_held;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sync_coarse <= '0;
            count       <= '0;
            use_rise    <= 1'b0;
            pairs_back  <= '0;
            ahead       <= '0;
            launch_rise <= 1'b0;
            for (int i = 0; i < 16; i++)
                ring[i] <= '0;
        end else begin
            if (sync) begin
                sync_coarse <= delay[13:8];
                count      <= '0;
            end else begin
                count <= count + 4'd1;
            end
            use_rise    <= rise_next;
            pairs_back  <= pairs_early + {1'b0, coarse_next[5:3]} + 4'(LATENCY)
                           + {3'd0, coarse_next[2:0] != 3'd0} - 4'd1;
            ring[count] <= source;
            ahead       <= 16'(two_words >> shift);
            launch_rise <= use_rise;
        end
    end

    always_ff @(negedge clk or negedge fall_rst_n) begin
        if (!fall_rst_n)
            fall_held <= '0;
        else
            fall_held <= ahead;
    end

    // -------------------------------------------------------------------------
    // ck_div domain
    // -------------------------------------------------------------------------
    logic       half;
    logic [7:0] upper;

    always_ff @(negedge ck_div or posedge clear) begin
        if (clear) begin
            half  <= 1'b0;
            upper <= '0;
            d     <= '0;
        end else if (!half) begin
            {upper, d} <= hold;
            half       <= 1'b1;
        end else begin
            d    <= upper;
            half <= 1'b0;
        end
    end

endmodule
