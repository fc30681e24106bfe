// -----------------------------------------------------------------------------
// align_ctrl.sv   word alignment target and lags
// -----------------------------------------------------------------------------
// Every bit's last 32 checked bits are held in its checker from go until done.
// For each candidate target the lag of every other bit behind it is found where
// 24 bits agree, up to the 8 UI limit. The target with the largest group wins, so
// one bit a whole word late cannot drag the others. On PRBS15 any 15 bits fix
// the pattern's place, so a 24-bit match is never a false one.

module align_ctrl #(
    parameter int BITS  = 8,
    parameter int LIMIT = 8
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              go,
    input  logic [BITS-1:0]   valid,
    input  logic [32*BITS-1:0] history,
    output logic              done,
    output logic [BITS-1:0]   group,
    output logic [4*BITS-1:0] lags,
    output logic [2:0]        target,
    output logic              aligned
);

    localparam int MATCH = 24;

    logic [2:0]  candidate, other;
    logic        running;
    logic [3:0]  count, best_count;
    logic [BITS-1:0]   members;
    logic [4*BITS-1:0] candidate_lags;
    logic [3:0]  lag;
    logic        found;

    // comparison of one candidate and other bit, counted a word clock later
    logic        scored, scored_found;
    logic [2:0]  scored_candidate, scored_other;
    logic [3:0]  scored_lag;

    logic [MATCH-1:0] ahead_bits;
    logic [31:0]      behind_bits;

    // the two bits compared are decoded one-hot, so their histories are read
    // by an AND-OR
    logic [BITS-1:0] candidate_hot, other_hot;

    assign candidate_hot = BITS'(1) << candidate;
    assign other_hot     = BITS'(1) << other;

    always_comb begin
        ahead_bits  = '0;
        behind_bits = '0;
        for (int b = 0; b < BITS; b++) begin
            if (candidate_hot[b])
                ahead_bits = ahead_bits | history[32*b +: MATCH];
            if (other_hot[b])
                behind_bits = behind_bits | history[32*b +: 32];
        end
    end

    // lag of the other bit behind the candidate
    always_comb begin
        found = 1'b0;
        lag   = '0;
        for (int k = LIMIT; k >= 0; k--) begin
            if (ahead_bits == behind_bits[k +: MATCH]) begin
                found = 1'b1;
                lag   = 4'(k);
            end
        end
        if (!valid[candidate] || !valid[other])
            found = 1'b0;
    end

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            candidate        <= '0;
            other            <= '0;
            running          <= 1'b0;
            scored           <= 1'b0;
            scored_found     <= 1'b0;
            scored_candidate <= '0;
            scored_other     <= '0;
            scored_lag       <= '0;
            count            <= '0;
            best_count       <= '0;
            members          <= '0;
            candidate_lags   <= '0;
            done             <= 1'b0;
            group            <= '0;
            lags             <= '0;
            target           <= '0;
        end else if (go) begin
            candidate      <= '0;
            other          <= '0;
            running        <= 1'b1;
            scored         <= 1'b0;
            count          <= '0;
            best_count     <= '0;
            members        <= '0;
            candidate_lags <= '0;
            done           <= 1'b0;
            group          <= '0;
            lags           <= '0;
        end else begin
            // sweep
            scored           <= running;
            scored_found     <= found;
            scored_candidate <= candidate;
            scored_other     <= other;
            scored_lag       <= lag;
            if (running) begin
                if (other == 3'(BITS - 1)) begin
                    other <= '0;
                    if (candidate == 3'(BITS - 1))
                        running <= 1'b0;
                    else
                        candidate <= candidate + 3'd1;
                end else begin
                    other <= other + 3'd1;
                end
            end

            // group count
            if (scored) begin
                members[scored_other]               <= scored_found;
                candidate_lags[4*scored_other +: 4] <= scored_found ? scored_lag : 4'd0;
                if (scored_other == 3'(BITS - 1)) begin
                    // candidate finished; ties keep the lower index
                    if (count + 4'(scored_found) > best_count) begin
                        best_count <= count + 4'(scored_found);
                        target     <= scored_candidate;
                        group      <= members;
                        group[scored_other] <= scored_found;
                        lags       <= candidate_lags;
                        lags[4*scored_other +: 4] <= scored_found ? scored_lag : 4'd0;
                    end
                    count <= '0;
                    if (scored_candidate == 3'(BITS - 1))
                        done <= 1'b1;
                end else begin
                    count <= count + 4'(scored_found);
                end
            end
        end
    end

    // every bit of the group already on the target's word
    always_comb begin
        aligned = 1'b1;
        for (int b = 0; b < BITS; b++)
            if (lags[4*b +: 4] != 4'd0)
                aligned = 1'b0;
    end

endmodule
