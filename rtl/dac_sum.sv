// -----------------------------------------------------------------------------
// dac_sum.sv   threshold DAC sums of one bit, a slicer a clock
// -----------------------------------------------------------------------------
// Each slicer's code is its trim, the DFE tap with its sign (added on the hi
// slicers eh and oh, taken off the lo ones) and the VREF residue, clipped to
// the DAC's range. The four slicers take turns, so a changed trim, tap or
// residue reaches its pin within five word clocks.

module dac_sum (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [31:0] trims,
    input  logic [7:0]  tap,
    input  logic [7:0]  residue,
    input  logic        dfe_enable,
    output logic        valid,
    output logic [1:0]  slicer,
    output logic [7:0]  value,
    output logic        clipped
);

    logic [1:0]        turn;
    logic [7:0]        trim;
    logic signed [9:0] tap_part, sum;

    assign trim     = trims[8*turn +: 8];
    assign tap_part = !dfe_enable ? 10'sd0
                    : turn[0] ? -$signed({{2{tap[7]}}, tap}) : $signed({{2{tap[7]}}, tap});
    assign sum      = $signed({{2{trim[7]}}, trim}) + tap_part
                      + $signed({{2{residue[7]}}, residue});

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            turn    <= '0;
            valid   <= 1'b0;
            slicer  <= '0;
            value   <= '0;
            clipped <= 1'b0;
        end else begin
            turn    <= turn + 2'd1;
            valid   <= 1'b1;
            slicer  <= turn;
            clipped <= sum > 10'sd127 || sum < -10'sd128;
            if (sum > 10'sd127)
                value <= 8'h7f;
            else if (sum < -10'sd128)
                value <= 8'h80;
            else
                value <= sum[7:0];
        end
    end

endmodule
