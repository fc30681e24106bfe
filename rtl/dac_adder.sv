// -----------------------------------------------------------------------------
// dac_adder.sv   threshold DAC sums of the byte, one at a time
// -----------------------------------------------------------------------------
// Each slicer's code is its trim, the DFE tap with its sign (added on the hi
// slicers, taken off the lo ones) and the VREF residue, clipped to the DAC's
// range. The adder visits the 32 slicers of the byte in turn, so a changed
// trim, tap or residue reaches its pins within 34 word clocks.

module dac_adder #(
    parameter int BITS = 8
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic [7:0]        tap,
    input  logic              dfe_enable,
    input  logic [32*BITS-1:0] trims,
    input  logic [8*BITS-1:0] residues,
    output logic [BITS-1:0]   dac_write,
    output logic [1:0]        dac_slicer,
    output logic [7:0]        dac_value,
    output logic              dac_clipped
);

    localparam int SLOTS = 4 * BITS;

    logic [$clog2(SLOTS)-1:0] slot, held_slot;
    logic [BITS-1:0]          bit_hot;
    logic [3:0]               slicer_hot;
    logic [31:0]              bit_trims;
    logic [7:0]               trim, residue;
    logic                     held;

    // the bit and slicer are decoded one-hot, so the operands are read by an
    // AND-OR
    assign bit_hot    = BITS'(1) << (slot >> 2);
    assign slicer_hot = 4'(1) << slot[1:0];

    always_comb begin
        bit_trims = '0;
        residue   = '0;
        for (int b = 0; b < BITS; b++) begin
            if (bit_hot[b]) begin
                bit_trims = bit_trims | trims[32*b +: 32];
                residue   = residue | residues[8*b +: 8];
            end
        end
        trim = '0;
        for (int k = 0; k < 4; k++)
            if (slicer_hot[k])
                trim = trim | bit_trims[8*k +: 8];
    end

    // operands of one slicer
    logic [7:0] held_trim, held_residue;

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            slot <= '0;
            held <= 1'b0;
        end else begin
            slot <= (int'(slot) == SLOTS - 1) ? '0 : slot + 1'b1;
            held <= 1'b1;
        end
    end

    always_ff @(posedge clk) begin
        held_slot    <= slot;
        held_trim    <= trim;
        held_residue <= residue;
    end

    // sum and clip
    logic signed [9:0] tap_part, sum;

    assign tap_part = !dfe_enable ? 10'sd0
                    : held_slot[0] ? -$signed({{2{tap[7]}}, tap}) : $signed({{2{tap[7]}}, tap});
    assign sum      = $signed({{2{held_trim[7]}}, held_trim}) + tap_part
                      + $signed({{2{held_residue[7]}}, held_residue});

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            dac_write   <= '0;
            dac_slicer  <= '0;
            dac_value   <= '0;
            dac_clipped <= 1'b0;
        end else begin
            dac_write <= '0;
            if (held) begin
                dac_write[int'(held_slot) / 4] <= 1'b1;
                dac_slicer  <= held_slot[1:0];
                dac_clipped <= sum > 10'sd127 || sum < -10'sd128;
                if (sum > 10'sd127)
                    dac_value <= 8'h7f;
                else if (sum < -10'sd128)
                    dac_value <= 8'h80;
                else
                    dac_value <= sum[7:0];
            end
        end
    end

endmodule
