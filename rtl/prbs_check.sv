// -----------------------------------------------------------------------------
// prbs_check.sv   self-synchronising PRBS checker with windows
// -----------------------------------------------------------------------------
// A window is eight words with the last bit masked, so exactly 127 bits. It
// passes only when error-free with at least 32 ones and 32 transitions, so a
// stuck bit never passes. The same two counters tally the even and odd
// decisions of the raw word while a slicer trim is searched. The history is
// held still while the alignment compares it, and errors are not counted then.
// Each word's counts are registered before they are summed, so a window's
// result comes a word clock after its last word.

module prbs_check (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        pattern15,
    input  logic [15:0] word,
    input  logic [15:0] raw,
    input  logic        win_start,
    input  logic        err_clear,
    input  logic        tally_clear,
    input  logic        tally,
    input  logic        hold_history,
    output logic        win_pass,
    output logic [15:0] err_count,
    output logic [10:0] even_ones,
    output logic [10:0] odd_ones,
    output logic [31:0] history
);

    localparam int MIN_ONES        = 32;
    localparam int MIN_TRANSITIONS = 32;

    logic [14:0] recent;
    logic [30:0] stream;
    logic        held;
    logic [15:0] errors, changes, mask, first_source, second_source;
    logic [4:0]  error_bits, first_bits, second_bits, word_errors;
    logic [4:0]  first_held, second_held;
    logic [3:0]  words_left;
    logic        active, window_error, error_held, counting, last_word;
    logic [10:0] first_sum, second_sum;
    logic [16:0] err_sum;

    // prediction from the bits already received, stream[14] the newest before
    // this word
    assign recent  = history[31:17];
    assign stream  = {word, recent};
    assign errors  = pattern15 ? word ^ stream[15:0] ^ stream[16:1]
                               : word ^ stream[23:8] ^ stream[24:9];
    assign changes = stream[30:15] ^ stream[29:14];

    // last word of a window drops its newest bit
    assign mask = (active && words_left == 4'd1) ? 16'h7fff : 16'hffff;

    // ones and transitions of a window, or even and odd decisions of a trim
    assign first_source  = tally ? raw & 16'h5555 : word & mask;
    assign second_source = tally ? raw & 16'haaaa : changes & mask;

    assign error_bits  = 5'($countones(errors));
    assign first_bits  = 5'($countones(first_source));
    assign second_bits = 5'($countones(second_source));
    assign first_sum   = even_ones + 11'(first_held);
    assign second_sum  = odd_ones + 11'(second_held);
    assign err_sum     = {1'b0, err_count} + 17'(word_errors);

    // each word's error count is registered before it is summed
    always_ff @(posedge clk) begin
        word_errors <= (hold_history || held) ? 5'd0 : error_bits;
        if (!hold_history)
            history <= {word, history[31:16]};
    end

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            held      <= 1'b0;
            err_count <= '0;
        end else begin
            held <= hold_history;
            if (err_clear)
                err_count <= '0;
            else if (err_sum[16])
                err_count <= '1;
            else
                err_count <= err_sum[15:0];
        end
    end

    // counts of each word
    always_ff @(posedge clk) begin
        first_held  <= first_bits;
        second_held <= second_bits;
        error_held  <= error_bits != 0;
        counting    <= active || tally;
        last_word   <= active && words_left == 4'd1;
    end

    // windows and tallies
    always_ff @(posedge clk) begin
        if (!rst_n) begin
            active       <= 1'b0;
            words_left   <= '0;
            window_error <= 1'b0;
            even_ones    <= '0;
            odd_ones     <= '0;
            win_pass     <= 1'b0;
        end else begin
            if (win_start || tally_clear) begin
                active     <= win_start;
                words_left <= 4'd8;
            end else if (active) begin
                words_left <= words_left - 4'd1;
                if (words_left == 4'd1)
                    active <= 1'b0;
            end

            if (win_start || tally_clear) begin
                window_error <= 1'b0;
                even_ones    <= '0;
                odd_ones     <= '0;
            end else if (counting) begin
                window_error <= window_error | error_held;
                even_ones    <= first_sum;
                odd_ones     <= second_sum;
                if (last_word)
                    win_pass <= !(window_error || error_held)
                                && (first_sum >= 11'(MIN_ONES))
                                && (second_sum >= 11'(MIN_TRANSITIONS));
            end
        end
    end

endmodule
