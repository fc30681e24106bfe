// -----------------------------------------------------------------------------
// phase_decode.sv   phase code to the mixer's unit lines
// -----------------------------------------------------------------------------
// Bit 25 - k of lines drives the mixer's k-th code pin in its port order:
// quad1, quad0, t1 to t7, coarse0, coarse1, fine0, fine1, w5, then t1n to w5n.
// Every line leaves a flop on the same clk edge, so a code step cannot glitch
// through the decode. The flops hold no reset, as they follow the timing word's
// reset code one clock later.

module phase_decode (
    input  logic        clk,
    input  logic [7:0]  code,
    output logic [25:0] lines
);

    logic [5:0]  weight;
    logic [4:0]  lower;
    logic [2:0]  segment;
    logic [1:0]  low, coarse, fine;
    logic [6:0]  thermometer;
    logic [11:0] units;

    // weight reflected in odd quadrants; from 32 every unit but w5 takes the
    // complement of its level at 63 - weight
    assign weight  = code[5:0] ^ {6{code[6]}};
    assign lower   = weight[4:0] ^ {5{weight[5]}};
    assign segment = lower[4:2];
    assign low     = lower[1:0];

    // thermometer unit tk from segment k on
    for (genvar k = 1; k <= 7; k++) begin : unit
        assign thermometer[k-1] = segment >= 3'(k);
    end

    // The coarse set steps in segments 0 to 5 and the fine set in 6 and 7,
    // the segment sets of the interpolator's unit table. A set holds 00 before
    // its segments and 11 after them.
    assign coarse = segment < 3'd6 ? low : 2'b11;
    assign fine   = segment < 3'd6 ? 2'b00 : low;

    assign units = {thermometer[0], thermometer[1], thermometer[2], thermometer[3],
                    thermometer[4], thermometer[5], thermometer[6],
                    coarse[0], coarse[1], fine[0], fine[1], 1'b0} ^ {12{weight[5]}};

    always_ff @(posedge clk)
        lines <= {code[7:6], units, ~units};

endmodule
