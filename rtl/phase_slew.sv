// -----------------------------------------------------------------------------
// phase_slew.sv   timing words stepped toward their targets
// -----------------------------------------------------------------------------
// Every change reaches a mixer in steps of at most 16 codes with a settling
// wait after each, because a jump of 128 codes inverts ck at once and the
// deser divider then counts an extra edge. One unit serves the receive and
// transmit word of every bit in turn: a round steps each word that is off its
// target once, and the next round starts a settling wait after it.

module phase_slew #(
    parameter int BITS = 8,
    parameter int STEP = 16
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic [7:0]         settle,
    input  logic [14*BITS-1:0] rx_target,
    input  logic [14*BITS-1:0] rx_delay,
    input  logic [14*BITS-1:0] tx_target,
    input  logic [14*BITS-1:0] tx_delay,
    output logic [BITS-1:0]    rx_slew,
    output logic [BITS-1:0]    tx_slew,
    output logic [13:0]        slew_value,
    output logic [BITS-1:0]    rx_idle,
    output logic [BITS-1:0]    tx_idle
);

    localparam int SLOTS     = 2 * BITS;
    localparam int SLOT_BITS = $clog2(SLOTS);

    // the pipeline reads a word three clocks before its step lands
    localparam logic [7:0] MIN_GAP = 8'd3;

    logic [13:0]      targets [SLOTS];
    logic [13:0]      delays  [SLOTS];
    logic [SLOTS-1:0] pending, ahead;
    logic [SLOT_BITS:0]   pointer;
    logic [SLOT_BITS-1:0] slot;
    logic             found, stepped, settling;
    logic [7:0]       wait_left;

    for (genvar b = 0; b < BITS; b++) begin : word
        assign targets[b]        = rx_target[14*b +: 14];
        assign delays[b]         = rx_delay[14*b +: 14];
        assign targets[BITS + b] = tx_target[14*b +: 14];
        assign delays[BITS + b]  = tx_delay[14*b +: 14];
    end

    for (genvar s = 0; s < SLOTS; s++) begin : compare
        assign pending[s] = targets[s] != delays[s];
        assign ahead[s]   = pending[s] && (SLOT_BITS+1)'(s) >= pointer;
    end

    // next word off its target at or after the pointer
    always_comb begin
        found = 1'b0;
        slot  = '0;
        for (int s = SLOTS - 1; s >= 0; s--) begin
            if (ahead[s]) begin
                found = 1'b1;
                slot  = SLOT_BITS'(s);
            end
        end
    end

    assign settling = stepped || wait_left != '0;
    assign rx_idle  = ~pending[BITS-1:0] & {BITS{!settling}};
    assign tx_idle  = ~pending[SLOTS-1:BITS] & {BITS{!settling}};

    // -------------------------------------------------------------------------
    // Rounds
    // -------------------------------------------------------------------------
    logic             chosen;

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            pointer   <= '0;
            stepped   <= 1'b0;
            wait_left <= '0;
            chosen    <= 1'b0;
        end else begin
            chosen <= 1'b0;
            if (wait_left != '0) begin
                wait_left <= wait_left - 8'd1;
            end else if (found) begin
                chosen  <= 1'b1;
                stepped <= 1'b1;
                pointer <= {1'b0, slot} + 1'b1;
            end else begin
                pointer <= '0;
                if (stepped) begin
                    stepped   <= 1'b0;
                    wait_left <= (settle > MIN_GAP) ? settle : MIN_GAP;
                end
            end
        end
    end

    // The chosen slot is held one-hot, so its words are read by an AND-OR.
    // They are registered before the step, because they come from the slices.
    logic [SLOTS-1:0]     chosen_hot;
    logic [SLOT_BITS-1:0] chosen_slot;
    logic [13:0]          offered_target, offered_delay;

    always_ff @(posedge clk) begin
        chosen_slot <= slot;
        chosen_hot  <= found ? SLOTS'(1) << slot : '0;
    end

    always_comb begin
        offered_target = '0;
        offered_delay  = '0;
        for (int s = 0; s < SLOTS; s++) begin
            if (chosen_hot[s]) begin
                offered_target = offered_target | targets[s];
                offered_delay  = offered_delay | delays[s];
            end
        end
    end

    logic                 picked;
    logic [SLOT_BITS-1:0] picked_slot;
    logic [13:0]          picked_target, picked_delay;

    always_ff @(posedge clk) begin
        if (!rst_n)
            picked <= 1'b0;
        else
            picked <= chosen;
    end

    always_ff @(posedge clk) begin
        picked_slot   <= chosen_slot;
        picked_target <= offered_target;
        picked_delay  <= offered_delay;
    end

    // -------------------------------------------------------------------------
    // Step
    // -------------------------------------------------------------------------
    logic        upward;
    logic [13:0] distance;

    assign upward   = picked_target > picked_delay;
    assign distance = upward ? picked_target - picked_delay : picked_delay - picked_target;

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            rx_slew    <= '0;
            tx_slew    <= '0;
            slew_value <= '0;
        end else begin
            rx_slew <= '0;
            tx_slew <= '0;
            if (picked) begin
                if (int'(picked_slot) < BITS)
                    rx_slew[int'(picked_slot)] <= 1'b1;
                else
                    tx_slew[int'(picked_slot) - BITS] <= 1'b1;
                if (distance > 14'(STEP))
                    slew_value <= upward ? picked_delay + 14'(STEP) : picked_delay - 14'(STEP);
                else
                    slew_value <= picked_target;
            end
        end
    end

endmodule
