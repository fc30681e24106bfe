// -----------------------------------------------------------------------------
// phase_slew.sv   timing word stepped toward its target
// -----------------------------------------------------------------------------
// Every change reaches the mixer in steps of at most 16 codes with a settling
// wait after each, because a jump of 128 codes inverts ck at once and the
// deser divider then counts an extra edge.

module phase_slew #(
    parameter int STEP = 16
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [13:0] target,
    input  logic [7:0]  settle,
    output logic [13:0] delay,
    output logic        idle
);

    logic [7:0]  wait_left;
    logic [13:0] distance;
    logic        upward;

    assign upward   = target > delay;
    assign distance = upward ? target - delay : delay - target;
    assign idle     = (delay == target) && (wait_left == '0);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            delay     <= '0;
            wait_left <= '0;
        end else if (wait_left != '0) begin
            wait_left <= wait_left - 8'd1;
        end else if (distance != '0) begin
            if (distance > 14'(STEP))
                delay <= upward ? delay + 14'(STEP) : delay - 14'(STEP);
            else
                delay <= target;
            wait_left <= settle;
        end
    end

endmodule
