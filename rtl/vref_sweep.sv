// -----------------------------------------------------------------------------
// vref_sweep.sv   VREF walls and centre of one bit
// -----------------------------------------------------------------------------
// The bit walks down from its code to a fail, waits until no bit of the byte
// walks down, jumps back above its start and walks up to a fail. The middle
// of the passing range is loaded, and an odd sum leaves half a VREF code to
// the threshold DAC. A range limit reached while passing counts as the wall.
// The high wall holds the start code until the walk up finds the wall, so it
// serves for the jump back and for putting the start code back.

module vref_sweep (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        go,
    input  logic [3:0]  step,
    input  logic [12:0] operand,
    input  logic        abort,
    input  logic        win_pass,
    input  logic [5:0]  now,
    output logic        write,
    output logic [5:0]  code,
    output logic        residue_write,
    output logic [7:0]  residue,
    output logic        begun,
    output logic        failed,
    output logic        at_end,
    output logic        aborted,
    output logic        walking,
    output logic        walking_down,
    output logic [5:0]  low,
    output logic [5:0]  high
);

    import dq_bus::*;

    localparam logic [2:0] FIRST  = 3'd0;
    localparam logic [2:0] DOWN   = 3'd1;
    localparam logic [2:0] TURN   = 3'd2;
    localparam logic [2:0] UP     = 3'd3;
    localparam logic [2:0] MIDDLE = 3'd4;
    localparam logic [2:0] DONE   = 3'd5;

    logic [2:0] mode;
    logic       moved, centred;
    logic [5:0] low_limit, high_limit;
    logic [6:0] sum;
    logic       none_down;

    assign low_limit  = operand[5:0];
    assign high_limit = operand[11:6];
    assign none_down  = operand[12];
    assign sum        = {1'b0, low} + {1'b0, high};

    assign walking      = mode != DONE && mode != MIDDLE;
    assign walking_down = mode == FIRST || mode == DOWN;

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            mode          <= DONE;
            moved         <= 1'b0;
            centred       <= 1'b0;
            low           <= '0;
            high          <= '0;
            write         <= 1'b0;
            code          <= '0;
            residue_write <= 1'b0;
            residue       <= '0;
            begun         <= 1'b0;
            failed        <= 1'b0;
            at_end        <= 1'b0;
            aborted       <= 1'b0;
        end else begin
            write         <= 1'b0;
            residue_write <= 1'b0;
            begun         <= 1'b0;
            failed        <= 1'b0;
            at_end        <= 1'b0;
            aborted       <= 1'b0;

            if (abort && walking) begin
                aborted <= 1'b1;
                mode    <= DONE;
                write   <= 1'b1;
                code    <= high;
            end else if (go) begin
                case (step)
                    V_BEGIN: begin
                        begun         <= 1'b1;
                        mode          <= FIRST;
                        moved         <= 1'b0;
                        centred       <= 1'b0;
                        low           <= now;
                        high          <= now;
                        residue_write <= 1'b1;
                        residue       <= '0;
                    end

                    // each window's result
                    V_JUDGE: begin
                        moved <= 1'b0;
                        case (mode)
                            FIRST, DOWN: begin
                                if (mode == FIRST && !win_pass) begin
                                    failed <= 1'b1;
                                    mode   <= DONE;
                                    moved  <= 1'b1;
                                end else if (!win_pass || now == low_limit) begin
                                    at_end <= win_pass;
                                    low    <= win_pass ? now : now + 6'd1;
                                    mode   <= TURN;
                                end else begin
                                    mode  <= DOWN;
                                    moved <= 1'b1;
                                end
                            end
                            UP: begin
                                if (!win_pass || now == high_limit) begin
                                    at_end <= win_pass;
                                    high   <= win_pass ? now : now - 6'd1;
                                    mode   <= MIDDLE;
                                end else begin
                                    moved <= 1'b1;
                                end
                            end
                            default: ;
                        endcase
                    end

                    // the next code; a bit at its low wall turns once no bit
                    // walks down, and a bit with both walls gets its middle
                    V_WRITE: begin
                        if (mode == MIDDLE || (mode == TURN && none_down && high == high_limit)) begin
                            at_end  <= mode == TURN;
                            write   <= 1'b1;
                            code    <= sum[6:1];
                            mode    <= DONE;
                            centred <= 1'b1;
                        end else if (mode == TURN && none_down) begin
                            write <= 1'b1;
                            code  <= high + 6'd1;
                            mode  <= UP;
                        end else if (moved) begin
                            write <= 1'b1;
                            code  <= (mode == DOWN) ? now - 6'd1 : (mode == UP) ? now + 6'd1 : high;
                        end
                    end

                    V_RESIDUE: begin
                        if (centred) begin
                            residue_write <= 1'b1;
                            residue       <= sum[0] ? 8'((9'(operand[7:0]) + 9'd1) >> 1) : 8'd0;
                        end
                    end

                    default: ;
                endcase
            end
        end
    end

endmodule
