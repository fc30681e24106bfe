// -----------------------------------------------------------------------------
// prbs_gen.sv   PRBS7 and PRBS15 word generator
// -----------------------------------------------------------------------------
// Sixteen bits a word clock, bit 0 the oldest. The recurrence is
// x[n] = x[n-7] ^ x[n-6] or x[n-15] ^ x[n-14], as in the model's generator.
// Each new bit is a fixed XOR of the last 15 bits, worked out at elaboration.

module prbs_gen (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        pattern15,
    output logic [15:0] word
);

    // masks over the 15-bit history (bit 14 the newest) for the 16 new bits
    function automatic logic [239:0] masks(input int order);
        logic [14:0] stream [31];
        for (int j = 0; j < 15; j++)
            stream[j] = 15'(1) << j;
        for (int i = 0; i < 16; i++)
            stream[15 + i] = (order == 15) ? stream[i] ^ stream[i + 1]
                                           : stream[i + 8] ^ stream[i + 9];
        for (int i = 0; i < 16; i++)
            masks[15 * i +: 15] = stream[15 + i];
    endfunction

    localparam logic [239:0] MASKS7  = masks(7);
    localparam logic [239:0] MASKS15 = masks(15);

    logic [14:0] history;
    logic [15:0] next_word;

    for (genvar i = 0; i < 16; i++) begin : tap
        assign next_word[i] = pattern15 ? ^(history & MASKS15[15 * i +: 15])
                                        : ^(history & MASKS7[15 * i +: 15]);
    end

    always_ff @(posedge clk) begin
        if (!rst_n)
            history <= '1;
        else
            history <= next_word[15:1];
    end

    always_ff @(posedge clk)
        word <= next_word;

endmodule
