// -----------------------------------------------------------------------------
// prbs_gen.sv   PRBS7 and PRBS15 word generator
// -----------------------------------------------------------------------------
// Sixteen bits a word clock, bit 0 the oldest. The recurrence is
// x[n] = x[n-7] ^ x[n-6] or x[n-15] ^ x[n-14], as in the model's generator.

module prbs_gen (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        pattern15,
    output logic [15:0] word
);

    logic [14:0] history;
    logic [30:0] stream;

    // stream[14:0] is the history, stream[15+i] the new bit i
    always_comb begin
        stream = {16'd0, history};
        for (int i = 0; i < 16; i++) begin
            if (pattern15)
                stream[15 + i] = stream[i] ^ stream[i + 1];
            else
                stream[15 + i] = stream[i + 8] ^ stream[i + 9];
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            history <= '1;
            word    <= '0;
        end else begin
            history <= stream[30:16];
            word    <= stream[30:15];
        end
    end

endmodule
