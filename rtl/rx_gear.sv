// -----------------------------------------------------------------------------
// rx_gear.sv   receive 2:1 stage and word-clock capture
// -----------------------------------------------------------------------------
// The deser word is taken on the falling edge of ck_div, in the middle of its
// cycle. Two words make a pair, which the word clock captures on the rising or
// falling edge at least a quarter word clock from the pair's update. Where the
// update falls follows from the timing word, counted from the last sync
// (load_offset is the update time after sync at code 0, in codes).
//
// Pairs are numbered from sync and kept in a ring, so the data a word carries
// stays continuous while the phase moves. The output word starts at label
// 16 * (k - LATENCY + lev) + 2 * pos of the timing word held at sync.

module rx_gear #(
    parameter int LATENCY = 17
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        fall_rst_n,
    input  logic        sync,
    input  logic        clear,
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
        if (clear) begin
            half  <= 1'b0;
            first <= '0;
            pair  <= '0;
        end else if (!half) begin
            first <= q;
            half  <= 1'b1;
        end else begin
            pair <= {q, first};
            half <= 1'b0;
        end
    end

    // -------------------------------------------------------------------------
    // Capture edge
    // -------------------------------------------------------------------------
    logic [5:0]  sync_coarse, coarse_next;
    logic [3:0]  count;
    logic signed [15:0] offset, ahead;
    logic        fall_next, use_fall;
    logic [2:0]  pairs_late;
    logic [3:0]  write_back;

    // The edge choice and the ring index are registered from the timing word
    // one word clock late, which the settling wait after each phase step covers.
    assign coarse_next = sync ? delay[13:8] : sync_coarse;

    // update time of a pair in codes after a word clock edge, bits 10:9
    assign offset    = $signed({2'b00, delay}) - $signed({2'b00, coarse_next, 8'd0})
                       + $signed({5'd0, load_offset});
    assign fall_next = offset[10] == offset[9];

    // word clocks from a pair's update to its place in the ring
    assign ahead = (offset + 16'sd512) >>> 11;
    assign pairs_late = (ahead < 0) ? 3'd0 : (ahead > 16'sd7) ? 3'd7 : ahead[2:0];

    logic [15:0] on_rise, on_fall, fall_held, captured;

    always_ff @(negedge clk or negedge fall_rst_n) begin
        if (!fall_rst_n)
            on_fall <= '0;
        else
            on_fall <= pair;
    end

    assign captured = use_fall ? fall_held : on_rise;

    // -------------------------------------------------------------------------
    // Ring of pairs
    // -------------------------------------------------------------------------
    logic [15:0] ring [16];
    logic [3:0]  write_index, read_index;
    logic [31:0] two_pairs;
    logic [2:0]  position;
    logic [2:0]  level;

    assign position    = sync_coarse[2:0];
    assign level       = sync_coarse[5:3];
    assign write_index = count - write_back;
    assign read_index  = count - 4'(LATENCY) + {1'b0, level};
    assign two_pairs   = {ring[read_index + 4'd1], ring[read_index]};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sync_coarse <= '0;
            count      <= '0;
            use_fall   <= 1'b0;
            write_back <= '0;
            on_rise    <= '0;
            fall_held  <= '0;
            raw        <= '0;
            word       <= '0;
            for (int i = 0; i < 16; i++)
                ring[i] <= '0;
        end else begin
            if (sync) begin
                sync_coarse <= delay[13:8];
                count      <= '0;
            end else begin
                count <= count + 4'd1;
            end
            use_fall   <= fall_next;
            write_back <= {1'b0, pairs_late} + 4'd1;
            on_rise   <= pair;
            fall_held <= on_fall;
            raw       <= captured;
            ring[write_index] <= captured;
            word <= 16'(two_pairs >> {position, 1'b0});
        end
    end

endmodule
