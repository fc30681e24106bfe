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
    // The load time after a word clock edge is counted in units of 256 codes
    // (units = offset >> 8, offset as rx_gear has it). The launch edge follows
    // from bits 2:1 of units, and the pair goes one word early below 512 codes
    // and one word late from 2560.
    logic [5:0]  sync_coarse;
    logic [2:0]  coarse_low;
    logic        carry, rise_next, use_rise, launch_rise, early, late;
    logic [1:0]  edge_units;
    logic [7:0]  units;
    logic [DEPTH-1:0] base, tap;

    assign coarse_low  = sync ? delay[10:8] : sync_coarse[2:0];
    assign carry       = ({1'b0, delay[7:0]} + {1'b0, load_offset[7:0]}) > 9'd255;
    assign edge_units  = 2'((delay[10:8] - coarse_low + load_offset[10:8] + {2'b00, carry}) >> 1);
    assign rise_next   = edge_units[1] != edge_units[0];

    // The tap takes the coarse code held at sync even while sync is high,
    // because the output is gated then.
    assign units = {2'b00, delay[13:8]} - {2'b00, sync_coarse} + {5'd0, load_offset[10:8]}
                   + {7'd0, carry};
    assign base  = DEPTH'(1) << ({1'b0, sync_coarse[5:3]} + {3'd0, sync_coarse[2:0] != 3'd0}
                                 + 4'(LATENCY - 3));

    // Edge choice and tap follow the timing word a word clock late, which the
    // settling wait after each phase step covers. The tap needs no reset,
    // because the output stays gated until the line has filled after sync.
    // The edge choice is reset, because after a reset of one cycle it still
    // picks the copy of the last word sent.
    always_ff @(posedge clk) begin
        if (!rst_n) begin
            use_rise    <= 1'b0;
            launch_rise <= 1'b0;
        end else begin
            use_rise    <= rise_next;
            launch_rise <= use_rise;
        end
    end

    always_ff @(posedge clk) begin
        if (sync)
            sync_coarse <= delay[13:8];
        early <= $signed(units) < 8'sd2;
        late  <= $signed(units) >= 8'sd10;
        if (early)
            tap <= base >> 1;
        else if (late)
            tap <= base << 1;
        else
            tap <= base;
    end

    // -------------------------------------------------------------------------
    // Delay line
    // -------------------------------------------------------------------------
    // Source words are shifted by the position before they enter the line, so
    // one tap picks the pair for the next load. Position and tap are kept
    // one-hot.
    logic [DEPTH-1:0][15:0] line;
    logic [7:0]             position;
    logic [15:0]            last, shifted, picked, ahead, fall_held;

    // position 0 takes the older word whole, position p the older word's top
    // 2p bits below the newer word's low bits
    always_comb begin
        shifted = position[0] ? last : '0;
        for (int k = 1; k < 8; k++)
            if (position[k])
                shifted = shifted | 16'({source, last} >> (16 - 2 * k));
        picked = '0;
        for (int k = 0; k < DEPTH; k++)
            picked = picked | (line[k] & {16{tap[k] && filled}});
    end

    always_ff @(posedge clk) begin
        if (sync)
            position <= 8'd1 << delay[10:8];
        last    <= source;
        line[0] <= shifted;
        for (int i = 1; i < DEPTH; i++)
            line[i] <= line[i - 1];
        ahead <= picked;
    end

    always_ff @(negedge clk)
        fall_held <= ahead;

    // -------------------------------------------------------------------------
    // ck_div domain
    // -------------------------------------------------------------------------
    // Each pair crosses from a register on either edge of clk straight into a
    // register of its own, together with the edge choice made for it.
    // The crossing registers and the upper byte load on every falling edge.
    // A pair is read only on the edge after its load with half low, and the
    // upper byte only on the edge after its load with half high, so the other
    // loads are never used.
    logic        half, chosen_rise;
    logic [15:0] on_rise, on_fall, chosen;
    logic [7:0]  upper;

    assign chosen = chosen_rise ? on_rise : on_fall;

    always_ff @(negedge ck_div or posedge clear) begin
        if (clear) begin
            half  <= 1'b0;
            upper <= '0;
            d     <= '0;
        end else begin
            half  <= !half;
            upper <= chosen[15:8];
            d     <= half ? chosen[7:0] : upper;
        end
    end

    always_ff @(negedge ck_div) begin
        on_rise     <= ahead;
        on_fall     <= fall_held;
        chosen_rise <= launch_rise;
    end

endmodule
