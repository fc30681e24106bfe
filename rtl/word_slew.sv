// -----------------------------------------------------------------------------
// word_slew.sv   next step of a timing word toward its target
// -----------------------------------------------------------------------------
// A mixer code never moves by more than STEP codes at once, because a jump of
// 128 codes inverts ck and the deser divider then counts an extra edge. The
// step carries through all 14 bits of the word.

module word_slew #(
    parameter int STEP = 16
) (
    input  logic [13:0] target,
    input  logic [13:0] delay,
    output logic [13:0] next,
    output logic        pending
);

    logic signed [14:0] difference;

    assign difference = $signed({1'b0, target}) - $signed({1'b0, delay});
    assign pending    = difference != '0;

    always_comb begin
        if (difference > 15'(STEP))
            next = delay + 14'(STEP);
        else if (difference < -15'(STEP))
            next = delay - 14'(STEP);
        else
            next = target;
    end

endmodule
