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

    // first loads on every edge, but only the load with half low is paired
    always_ff @(negedge ck_div) begin
        first <= q;
        if (half)
            pair <= {q, first};
    end

    // -------------------------------------------------------------------------
    // Capture edge
    // -------------------------------------------------------------------------
    // The update time of a pair after a word clock edge is counted in units of
    // 256 codes: units = (delay - coarse * 256 + load_offset) >> 8, with coarse
    // the position and levelization held at sync. The capture edge follows
    // from bits 2:1 of units, and the pair is captured one word clock late
    // from 1536 codes and two from 3584.
    logic [5:0]  sync_coarse;
    logic [2:0]  coarse_low;
    logic        carry, fall_next, use_fall;
    logic [1:0]  edge_units;
    logic [7:0]  units;
    logic [1:0]  late_next, late, late_held;
    logic [4:0]  depth_tap;

    assign coarse_low  = sync ? delay[10:8] : sync_coarse[2:0];
    assign carry       = ({1'b0, delay[7:0]} + {1'b0, load_offset[7:0]}) > 9'd255;
    assign edge_units  = 2'((delay[10:8] - coarse_low + load_offset[10:8] + {2'b00, carry}) >> 1);
    assign fall_next   = edge_units[1] == edge_units[0];

    // The tap takes the coarse code held at sync even while sync is high,
    // because the output is gated then.
    assign units     = {2'b00, delay[13:8]} - {2'b00, sync_coarse} + {5'd0, load_offset[10:8]}
                       + {7'd0, carry};
    assign late_next = ($signed(units) < 8'sd6) ? 2'd0 : ($signed(units) < 8'sd14) ? 2'd1 : 2'd2;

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
    logic [DEPTH-1:0][15:0] line;
    logic [DEPTH-1:0]       tap;
    logic [15:0]            last, shifted;
    logic [7:0]             position;
    logic [2:0]             level;

    assign raw = last;

    // tap of the word whose pair number the output takes now
    always_comb begin
        shifted = '0;
        for (int k = 0; k < 8; k++)
            if (position[k])
                shifted = shifted | 16'({captured, last} >> (2 * k));
        depth_tap = 5'(LATENCY - 3) - 5'(level) - 5'(late_held);
        if (depth_tap[4])
            depth_tap = '0;
        word = '0;
        for (int k = 0; k < DEPTH; k++) begin
            tap[k] = filled && depth_tap == 5'(k);
            word   = word | (line[k] & {16{tap[k]}});
        end
    end

    // Edge choice and tap follow the timing word a word clock late, which the
    // settling wait after each phase step covers. The tap and position need no
    // reset, because the output stays gated until the line has filled after
    // sync. The edge choice is reset, because raw shows it at once.
    always_ff @(posedge clk) begin
        if (!rst_n)
            use_fall <= 1'b0;
        else
            use_fall <= fall_next;
    end

    always_ff @(posedge clk) begin
        if (sync) begin
            sync_coarse <= delay[13:8];
            position    <= 8'd1 << delay[10:8];
            level       <= delay[13:11];
        end
        late      <= late_next;
        late_held <= late;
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
