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
    logic [16:0] err_sum;

    // prediction from the bits already received, stream[14] the newest before
    // this word
    assign stream  = {word, recent};
    assign errors  = pattern15 ? word ^ stream[15:0] ^ stream[16:1]
                               : word ^ stream[23:8] ^ stream[24:9];
    assign changes = stream[30:15] ^ stream[29:14];

    // last word of a window drops its newest bit
    assign mask = (active && words_left == 4'd1) ? 16'h7fff : 16'hffff;

    assign error_bits  = 5'($countones(errors));
    assign one_bits    = 5'($countones(word & mask));
    assign change_bits = 5'($countones(changes & mask));
    assign err_sum     = {1'b0, err_count} + 17'(error_bits);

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
            else if (err_sum[16])
                err_count <= '1;
            else
                err_count <= err_sum[15:0];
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
