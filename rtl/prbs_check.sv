// -----------------------------------------------------------------------------
// prbs_check.sv   self-synchronising PRBS checker with windows
// -----------------------------------------------------------------------------
// A window is eight words with the last bit masked, so exactly 127 bits. It
// passes only when error-free with at least 32 ones and 32 transitions, so a
// stuck bit never passes.

module prbs_check (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        pattern15,
    input  logic [15:0] word,
    input  logic        win_start,
    input  logic        err_clear,
    output logic        win_done,
    output logic        win_pass,
    output logic [15:0] err_count,
    output logic [31:0] history
);

    localparam int MIN_ONES        = 32;
    localparam int MIN_TRANSITIONS = 32;

    logic [14:0] recent;
    logic [30:0] stream;
    logic [15:0] errors, changes, mask;
    logic [4:0]  error_bits, one_bits, change_bits;
    logic [3:0]  words_left;
    logic        active, window_error;
    logic [7:0]  ones, transitions;

    // prediction from the bits already received
    always_comb begin
        stream = {word, recent};
        for (int i = 0; i < 16; i++) begin
            if (pattern15)
                errors[i] = stream[15 + i] ^ stream[i] ^ stream[i + 1];
            else
                errors[i] = stream[15 + i] ^ stream[i + 8] ^ stream[i + 9];
            changes[i] = stream[15 + i] ^ stream[14 + i];
        end
    end

    // last word of a window drops its newest bit
    assign mask = (active && words_left == 4'd1) ? 16'h7fff : 16'hffff;

    always_comb begin
        error_bits  = '0;
        one_bits    = '0;
        change_bits = '0;
        for (int i = 0; i < 16; i++) begin
            error_bits  = error_bits  + 5'(errors[i]);
            one_bits    = one_bits    + 5'(word[i] & mask[i]);
            change_bits = change_bits + 5'(changes[i] & mask[i]);
        end
    end

    // history and running error count
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            recent    <= '0;
            history   <= '0;
            err_count <= '0;
        end else begin
            recent  <= word[15:1];
            history <= {word, history[31:16]};
            if (err_clear)
                err_count <= '0;
            else if (err_count + 16'(error_bits) < err_count)
                err_count <= '1;
            else
                err_count <= err_count + 16'(error_bits);
        end
    end

    // windows
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            active       <= 1'b0;
            words_left   <= '0;
            window_error <= 1'b0;
            ones         <= '0;
            transitions  <= '0;
            win_done     <= 1'b0;
            win_pass     <= 1'b0;
        end else begin
            win_done <= 1'b0;
            if (win_start) begin
                active       <= 1'b1;
                words_left   <= 4'd8;
                window_error <= 1'b0;
                ones         <= '0;
                transitions  <= '0;
            end else if (active) begin
                window_error <= window_error | (error_bits != 0);
                ones         <= ones + 8'(one_bits);
                transitions  <= transitions + 8'(change_bits);
                words_left   <= words_left - 4'd1;
                if (words_left == 4'd1) begin
                    active   <= 1'b0;
                    win_done <= 1'b1;
                    win_pass <= !(window_error || error_bits != 0)
                                && (ones + 8'(one_bits) >= 8'(MIN_ONES))
                                && (transitions + 8'(change_bits) >= 8'(MIN_TRANSITIONS));
                end
            end
        end
    end

endmodule
