// -----------------------------------------------------------------------------
// word_align.sv   word alignment target and lags
// -----------------------------------------------------------------------------
// Every bit's last 32 checked bits are held in its checker from go until done,
// and read here through the slices' read port, half a history a word clock.
// For each candidate target the lag of every other bit behind it is found
// where 24 bits agree, up to the 8 UI limit. The target with the largest group
// wins, so one bit a whole word late cannot drag the others. On PRBS15 any 15
// bits fix the pattern's place, so a 24-bit match is never a false one.
//
// The low half of each other bit is compared first and the partial match of
// every lag kept, then the high half completes it. A read issued on one clock
// is taken four clocks later, and the reads are issued back to back.

module word_align #(
    parameter int BITS  = 8,
    parameter int LIMIT = 8
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              go,
    input  logic [BITS-1:0]   valid,
    output logic              reading,
    output logic [3:0]        read_address,
    output logic [2:0]        read_bit,
    input  logic [15:0]       read_data,
    output logic              done,
    output logic [BITS-1:0]   group,
    output logic [4*BITS-1:0] lags,
    output logic [2:0]        target,
    output logic              aligned
);

    import dq_bus::*;

    localparam int MATCH = 24;
    // reads a candidate: its own two halves, then every bit's low and high half
    localparam int READS = 2 + 2 * BITS;

    // -------------------------------------------------------------------------
    // Reads
    // -------------------------------------------------------------------------
    logic       issuing;
    logic [2:0] candidate;
    logic [4:0] index;

    // what a read returns: kind (0 own low, 1 own high, 2 other low, 3 other high)
    typedef struct packed {
        logic       live;
        logic [1:0] kind;
        logic [2:0] candidate;
        logic [2:0] other;
    } tag_t;

    tag_t issued, asked, bussed, fetched, arriving;

    always_comb begin
        issued.live      = issuing;
        issued.candidate = candidate;
        if (index < 5'd2) begin
            issued.kind  = {1'b0, index[0]};
            issued.other = candidate;
        end else if (index < 5'(2 + BITS)) begin
            issued.kind  = 2'd2;
            issued.other = 3'(index - 5'd2);
        end else begin
            issued.kind  = 2'd3;
            issued.other = 3'(index - 5'(2 + BITS));
        end
    end

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            issuing      <= 1'b0;
            candidate    <= '0;
            index        <= '0;
            read_address <= R_HISTORY_LOW;
            asked        <= '0;
            bussed       <= '0;
            fetched      <= '0;
            arriving     <= '0;
        end else begin
            if (go) begin
                issuing   <= 1'b1;
                candidate <= '0;
                index     <= '0;
            end else if (issuing) begin
                if (index == 5'(READS - 1)) begin
                    index <= '0;
                    if (candidate == 3'(BITS - 1))
                        issuing <= 1'b0;
                    else
                        candidate <= candidate + 3'd1;
                end else begin
                    index <= index + 5'd1;
                end
            end
            // address, the controller's bus register, the slices' registered
            // word, the controller's pick
            read_address <= issued.kind[0] ? R_HISTORY_HIGH : R_HISTORY_LOW;
            asked        <= go ? '0 : issued;
            bussed       <= asked;
            fetched      <= bussed;
            arriving     <= fetched;
        end
    end

    // the controller picks the word of this bit while the slices hold it
    assign read_bit = fetched.other;
    assign reading  = issuing || asked.live || bussed.live || fetched.live || arriving.live;

    // -------------------------------------------------------------------------
    // Matches
    // -------------------------------------------------------------------------
    logic [MATCH-1:0] ahead;
    logic [LIMIT:0]   low_match [BITS];
    logic [LIMIT:0]   low_now, high_now, both;
    logic             found;
    logic [3:0]       lag;

    // lag k: ahead[0 +: 16-k] against the low half from its bit k, and
    // ahead[16-k +: 8+k] against the high half from its bit 0
    always_comb begin
        for (int k = 0; k <= LIMIT; k++) begin
            low_now[k]  = (((read_data >> k) ^ ahead[15:0]) & (16'hffff >> k)) == 16'd0;
            high_now[k] = ((16'(ahead >> (16 - k)) ^ read_data)
                           & 16'((17'd1 << (8 + k)) - 17'd1)) == 16'd0;
            both[k]     = high_now[k] && low_match[arriving.other][k];
        end
        found = 1'b0;
        lag   = '0;
        for (int k = LIMIT; k >= 0; k--) begin
            if (both[k]) begin
                found = 1'b1;
                lag   = 4'(k);
            end
        end
        if (!valid[arriving.candidate] || !valid[arriving.other])
            found = 1'b0;
    end

    // -------------------------------------------------------------------------
    // Groups
    // -------------------------------------------------------------------------
    logic [3:0]        count, best_count;
    logic [BITS-1:0]   members;
    logic [4*BITS-1:0] candidate_lags;

    always_ff @(posedge clk) begin
        if (arriving.live) begin
            case (arriving.kind)
                2'd0: ahead[15:0] <= read_data;
                2'd1: ahead[23:16] <= read_data[7:0];
                2'd2: low_match[arriving.other] <= low_now;
                default: ;
            endcase
        end
    end

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            count          <= '0;
            best_count     <= '0;
            members        <= '0;
            candidate_lags <= '0;
            done           <= 1'b0;
            group          <= '0;
            lags           <= '0;
            target         <= '0;
        end else if (go) begin
            count          <= '0;
            best_count     <= '0;
            members        <= '0;
            candidate_lags <= '0;
            done           <= 1'b0;
            group          <= '0;
            lags           <= '0;
        end else if (arriving.live && arriving.kind == 2'd3) begin
            members[arriving.other]               <= found;
            candidate_lags[4*arriving.other +: 4] <= found ? lag : 4'd0;
            if (arriving.other == 3'(BITS - 1)) begin
                // candidate finished; ties keep the lower index
                if (count + 4'(found) > best_count) begin
                    best_count <= count + 4'(found);
                    target     <= arriving.candidate;
                    group      <= members;
                    group[arriving.other] <= found;
                    lags       <= candidate_lags;
                    lags[4*arriving.other +: 4] <= found ? lag : 4'd0;
                end
                count <= '0;
                if (arriving.candidate == 3'(BITS - 1))
                    done <= 1'b1;
            end else begin
                count <= count + 4'(found);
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
