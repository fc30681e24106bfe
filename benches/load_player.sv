// -----------------------------------------------------------------------------
// load_player.sv   one bit's ck_div played from the bench queue
// -----------------------------------------------------------------------------
// A pulse of half a 1.75 GHz cycle at each queued time, with the queued word.

module load_player (
    input  logic [511:0] times,
    input  logic [63:0]  words,
    input  logic [7:0]   written,
    input  logic         hold,
    output logic         ck_div,
    output logic [7:0]   q,
    input  logic [7:0]   d,
    output logic [511:0] log,
    output logic [15:0]  count
);
    logic [7:0] played;
    logic [2:0] slot;
    real        wait_ps;

    initial begin
        ck_div = 1'b0;
        q      = '0;
        played = '0;
        log    = '0;
        count  = '0;
    end

    always begin
        wait (written != played);
        // the bench writes count and slots in one step; read them 1 fs later
        #(0.001);
        slot    = played[2:0];
        // $itor would take the stamp as a 32-bit integer, which wraps at 2.1 us
        wait_ps = real'(times[64*slot +: 64]) / 1000.0 - $realtime;
        if (wait_ps > 0.0)
            #(wait_ps);
        if (!hold) begin
            q      = words[8*slot +: 8];
            ck_div = 1'b1;
            log    = {log[503:0], d};
            count  = count + 16'd1;
            #(285.714);
            ck_div = 1'b0;
        end
        played = played + 8'd1;
    end

endmodule
