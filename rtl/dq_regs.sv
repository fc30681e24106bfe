// -----------------------------------------------------------------------------
// dq_regs.sv   byte registers and host port decode
// -----------------------------------------------------------------------------
module dq_regs (
    input  logic        clk,
    input  logic        rst_n,

    // host
    input  logic        write,
    input  logic [7:0]  address,
    input  logic [7:0]  read_address,
    input  logic [15:0] write_data,
    input  logic        busy,

    // control pulses
    output logic        start,
    output logic        resync,
    output logic        error_clear,

    // settings; the tap and load offsets live in every slice too, and are
    // kept here for the read port
    output logic [4:0]  step_enable,
    output logic        dfe_enable,
    output logic        term_enable,
    output logic [5:0]  zq_code,
    output logic [7:0]  settle,
    output logic [7:0]  zq_settle,
    output logic [7:0]  vref_dwell,
    output logic [7:0]  vref_dac_step,
    output logic [5:0]  vref_low_limit,
    output logic [5:0]  vref_high_limit,
    output logic [7:0]  trim_words,
    output logic [39:0] timeouts,
    output logic        tx_prbs,

    // ZQ result from the search
    input  logic        zq_we,
    input  logic [5:0]  zq_value,

    // status for the read port
    input  logic [15:0] status,
    input  logic [15:0] zq_status,
    output logic [15:0] read_data
);

    import dq_bus::RX_LOAD_RESET, dq_bus::TX_LOAD_RESET;

    logic [7:0]  tap;
    logic [10:0] rx_load, tx_load;

    // -------------------------------------------------------------------------
    // Reset values
    // -------------------------------------------------------------------------
    localparam logic [5:0]  ZQ_RESET      = 6'd32;

    // time-outs in units of 256 word clocks: ZQ, trims, phase, VREF, alignment
    localparam logic [39:0] TIMEOUT_RESET = {8'd16, 8'd16, 8'd64, 8'd16, 8'd1};

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            start           <= 1'b0;
            resync          <= 1'b0;
            error_clear     <= 1'b0;
            step_enable     <= 5'h1f;
            tap             <= '0;
            dfe_enable      <= 1'b0;
            term_enable     <= 1'b0;
            zq_code         <= ZQ_RESET;
            settle          <= 8'd4;
            zq_settle       <= 8'd4;
            vref_dwell      <= 8'd8;
            vref_dac_step   <= 8'd6;
            vref_low_limit  <= 6'd0;
            vref_high_limit <= 6'd63;
            trim_words      <= 8'd8;
            rx_load         <= RX_LOAD_RESET;
            tx_load         <= TX_LOAD_RESET;
            timeouts        <= TIMEOUT_RESET;
            tx_prbs         <= 1'b1;
        end else begin
            start       <= 1'b0;
            resync      <= 1'b0;
            error_clear <= 1'b0;

            if (write && address == 8'h00) begin
                start       <= write_data[0] && !busy;
                resync      <= write_data[1] && !busy;
                error_clear <= write_data[2];
                if (!busy)
                    step_enable <= write_data[12:8];
            end else if (write && !busy) begin
                case (address)
                    8'h02: {term_enable, dfe_enable, tap} <= write_data[9:0];
                    8'h03: zq_code <= write_data[5:0];
                    8'h05: {zq_settle, settle} <= write_data;
                    8'h06: {vref_dac_step, vref_dwell} <= write_data;
                    8'h07: begin
                        vref_low_limit  <= write_data[5:0];
                        vref_high_limit <= write_data[13:8];
                    end
                    8'h08: trim_words <= write_data[7:0];
                    8'h09: rx_load <= write_data[10:0];
                    8'h0a: tx_load <= write_data[10:0];
                    8'h0b: timeouts[7:0] <= write_data[7:0];
                    8'h0c: timeouts[15:8] <= write_data[7:0];
                    8'h0d: timeouts[23:16] <= write_data[7:0];
                    8'h0e: timeouts[31:24] <= write_data[7:0];
                    8'h0f: timeouts[39:32] <= write_data[7:0];
                    8'h10: tx_prbs <= write_data[0];
                    default: ;
                endcase
            end

            if (zq_we)
                zq_code <= zq_value;
        end
    end

    // -------------------------------------------------------------------------
    // Read port
    // -------------------------------------------------------------------------
    logic [15:0] timeout_part [5];

    for (genvar i = 0; i < 5; i++) begin : part
        assign timeout_part[i] = {8'd0, timeouts[8*i +: 8]};
    end

    always_comb begin
        case (read_address)
            8'h00: read_data = {3'd0, step_enable, 8'd0};
            8'h01: read_data = status;
            8'h02: read_data = {6'd0, term_enable, dfe_enable, tap};
            8'h03: read_data = {10'd0, zq_code};
            8'h04: read_data = zq_status;
            8'h05: read_data = {zq_settle, settle};
            8'h06: read_data = {vref_dac_step, vref_dwell};
            8'h07: read_data = {2'b00, vref_high_limit, 2'b00, vref_low_limit};
            8'h08: read_data = {8'd0, trim_words};
            8'h09: read_data = {5'd0, rx_load};
            8'h0a: read_data = {5'd0, tx_load};
            8'h0b: read_data = timeout_part[0];
            8'h0c: read_data = timeout_part[1];
            8'h0d: read_data = timeout_part[2];
            8'h0e: read_data = timeout_part[3];
            8'h0f: read_data = timeout_part[4];
            8'h10: read_data = {15'd0, tx_prbs};
            default: read_data = '0;
        endcase
    end

endmodule
