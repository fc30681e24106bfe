// -----------------------------------------------------------------------------
// gear_tb.sv   self-checking testbench of the receive and transmit gears
// -----------------------------------------------------------------------------
`timescale 1ps/1fs

module gear_tb #(
    parameter int ROUNDS  = 48,
    parameter int SPREAD  = 128,
    parameter int INL     = 5,
    parameter int AGE     = 1536,
    parameter int GAP     = 3264,
    parameter int RX_LOAD = 1807,
    parameter int TX_LOAD = 783
);

    localparam real WORD  = 1142.857142857;
    localparam real CODE  = WORD / 2048.0;
    localparam int  PRBS  = 32767;

    // word clocks of each gear's label rule, their defaults
    localparam int  RX_LATENCY = 11;
    localparam int  TX_LATENCY = 4;

    // -------------------------------------------------------------------------
    // Devices under test
    // -------------------------------------------------------------------------
    logic        clk = 1'b0, rst_n = 1'b0, sync = 1'b0;
    logic        rx_ck = 1'b0, tx_ck = 1'b0;
    logic [7:0]  q = '0, d;
    logic [13:0] rx_delay = '0, tx_delay = '0;
    logic [15:0] source = '0, raw, word;
    logic [3:0]  fill_count;
    logic        filled;

    rx_gear rx (
        .clk(clk), .rst_n(rst_n), .sync(sync), .clear(sync), .filled(filled),
        .ck_div(rx_ck), .q(q), .delay(rx_delay), .load_offset(11'(RX_LOAD)),
        .raw(raw), .word(word)
    );

    tx_gear tx (
        .clk(clk), .rst_n(rst_n), .sync(sync), .clear(sync), .filled(filled),
        .ck_div(tx_ck), .source(source), .delay(tx_delay), .load_offset(11'(TX_LOAD)),
        .d(d)
    );

    assign filled = &fill_count;

    always @(posedge clk) begin
        if (!rst_n || sync)
            fill_count <= '0;
        else if (!filled)
            fill_count <= fill_count + 4'd1;
    end

    always #(WORD / 2) clk = ~clk;

    // -------------------------------------------------------------------------
    // Labelled data
    // -------------------------------------------------------------------------
    bit     pattern [PRBS];
    int     failures = 0, rx_checked = 0, tx_checked = 0, ages = 0, gaps = 0;
    real    worst_age = 1e9, worst_gap = 1e9;

    function automatic bit label_bit(input longint label);
        return pattern[int'(((label % PRBS) + PRBS) % PRBS)];
    endfunction

    function automatic logic [15:0] label_word(input longint label, input int width);
        logic [15:0] value = '0;
        for (int i = 0; i < width; i++)
            value[i] = label_bit(label + i);
        return value;
    endfunction

    initial begin
        logic [14:0] state;
        state = 15'h7fff;
        for (int i = 0; i < PRBS; i++) begin
            pattern[i] = state[14];
            state = {state[13:0], state[14] ^ state[13]};
        end
    end

    // -------------------------------------------------------------------------
    // Bit clocks
    // -------------------------------------------------------------------------
    // A smooth mixer nonlinearity keeps the clock monotonic in the code. The
    // first fall after sync lies spread codes from the logic's estimate.
    int     round = 0, ticks = 0, sync_tick = 0, rx_spread, tx_spread;
    int     rx_start, tx_start, rx_phase0, tx_phase0;
    int     rx_level, rx_position, tx_level, tx_position;
    real    sync_time;

    function automatic real nonlinearity(input int code);
        return INL * $sin(2.0 * 3.14159265358979 * (code % 256) / 256.0);
    endfunction

    function automatic real rx_fall(input int j);
        return sync_time + CODE * (RX_LOAD + rx_spread + rx_phase0 + (int'(rx_delay) - rx_start)
                                   + nonlinearity(int'(rx_delay)) + (j - 2) * 1024);
    endfunction

    function automatic real tx_fall(input int j);
        return sync_time + CODE * (TX_LOAD + tx_spread + tx_phase0 + (int'(tx_delay) - tx_start)
                                   + nonlinearity(int'(tx_delay)) + (j - 1) * 1024);
    endfunction

    real rx_written [8], rx_read [8], tx_written [8], tx_read [8];

    // waits for an edge that a move of the timing word can push later
    task automatic wait_edge(input bit transmit, input int j, input int early, input int mine);
        real at;
        forever begin
            at = (transmit ? tx_fall(j) : rx_fall(j)) - early * CODE;
            if ($realtime >= at - 0.001 || round != mine)
                break;
            #(at - $realtime);
        end
    endtask

    // deser word j holds labels 8 * (j - 1) on, and pair k its words 2k + 1 and
    // 2k + 2
    task automatic rx_divider(input int mine);
        for (int j = 1; round == mine; j++) begin
            wait_edge(1'b0, j, 512, mine);
            if (round != mine)
                break;
            rx_ck = 1'b1;
            for (int i = 0; i < 8; i++)
                q[i] = label_bit(8 * (j - 1) + i);
            wait_edge(1'b0, j, 0, mine);
            if (round != mine)
                break;
            note_gap("receive", rx_read[rx.write_pointer]);
            rx_written[rx.write_pointer] = $realtime;
            rx_ck = 1'b0;
        end
        rx_ck = 1'b0;
    endtask

    // pair k goes to tx_ser on rises 2k + 2 and 2k + 3, where d takes it,
    // checked once the line has filled
    task automatic tx_divider(input int mine);
        int         pair_index, entry;
        logic [7:0] expected;
        for (int j = 1; round == mine; j++) begin
            wait_edge(1'b1, j, 512, mine);
            if (round != mine)
                break;
            entry = tx.read_pointer;
            if (j >= 2) begin
                note_age("transmit", tx_written[entry]);
                tx_read[entry] = $realtime;
            end
            tx_ck = 1'b1;
            #1;
            pair_index = (j - 2) / 2;
            if (pair_index >= 20) begin
                expected = 8'(label_word(16 * (sync_tick + pair_index + 1 - TX_LATENCY - tx_level)
                                         - 2 * tx_position + 8 * (j % 2), 8));
                tx_checked++;
                if (d !== expected) begin
                    failures++;
                    if (failures < 20)
                        $display("transmit round %0d rise %0d: %h, expected %h", mine, j, d, expected);
                end
            end
            wait_edge(1'b1, j, 0, mine);
            if (round != mine)
                break;
            tx_ck = 1'b0;
        end
        tx_ck = 1'b0;
    endtask

    // -------------------------------------------------------------------------
    // Entry ages and overwrite gaps, in codes at the source pins
    // -------------------------------------------------------------------------
    task automatic note_age(input string side, input real written);
        real age = ($realtime - written) / CODE;
        ages++;
        if (age < worst_age)
            worst_age = age;
        if (age < AGE - 0.01) begin
            failures++;
            if (failures < 20)
                $display("%s round %0d: entry read %.1f codes after its write", side, round, age);
        end
    endtask

    task automatic note_gap(input string side, input real read);
        real gap = ($realtime - read) / CODE;
        gaps++;
        if (gap < worst_gap)
            worst_gap = gap;
        if (gap < GAP - 0.01) begin
            failures++;
            if (failures < 20)
                $display("%s round %0d: entry rewritten %.1f codes after its read", side, round, gap);
        end
    endtask

    // receive reads of pairs from sync on, and transmit writes, on the word clock
    always @(posedge clk) begin
        if (!sync && rst_n) begin
            if (ticks - sync_tick >= int'(rx.read_lag))
                for (int s = 0; s < 4; s++)
                    if (rx.read_slot[s]) begin
                        note_age("receive", rx_written[2 * s]);
                        note_age("receive", rx_written[2 * s + 1]);
                        rx_read[2 * s]     = $realtime;
                        rx_read[2 * s + 1] = $realtime;
                    end
            for (int s = 0; s < 4; s++)
                if (tx.write_slot[s]) begin
                    note_gap("transmit", tx_read[2 * s]);
                    note_gap("transmit", tx_read[2 * s + 1]);
                    tx_written[2 * s]     = $realtime;
                    tx_written[2 * s + 1] = $realtime;
                end
        end else begin
            for (int s = 0; s < 4; s++)
                if (tx.write_slot[s] || !rst_n) begin
                    tx_written[2 * s]     = $realtime;
                    tx_written[2 * s + 1] = $realtime;
                end
        end
    end

    // source word t holds labels 16 * t on, and the received word k after sync
    // starts at label 16 * (k - RX_LATENCY + lev) + 2 * pos
    always @(posedge clk) begin
        ticks  <= ticks + 1;
        source <= label_word(16 * (ticks + 1), 16);
    end

    always @(negedge clk) begin
        logic [15:0] expected;
        int          clock;
        clock = ticks - 1 - sync_tick;
        if (!sync && rst_n && clock >= 24) begin
            expected = label_word(16 * (clock - RX_LATENCY + rx_level) + 2 * rx_position, 16);
            rx_checked++;
            if (word !== expected) begin
                failures++;
                if (failures < 20)
                    $display("receive round %0d word clock %0d: %h, expected %h", round, clock,
                             word, expected);
            end
        end
    end

    // -------------------------------------------------------------------------
    // Rounds
    // -------------------------------------------------------------------------
    // Each round syncs at a new timing word, then moves both directions later
    // in steps of 16 codes, and of one code now and then.
    function automatic int spread_of(input int index);
        case (index % 3)
            0: return -SPREAD;
            1: return SPREAD;
            default: return $urandom_range(2 * SPREAD) - SPREAD;
        endcase
    endfunction

    initial begin
        int rx_left, tx_left, rx_step, tx_step, step, seed;
        seed = 7;
        void'($urandom(seed));
        for (int i = 0; i < 8; i++) begin
            rx_written[i] = 0.0;
            tx_written[i] = 0.0;
            rx_read[i]    = -1e9;
            tx_read[i]    = -1e9;
        end
        // the slice's sync register rises in reset, which clears both pointers
        @(posedge clk);
        sync <= 1'b1;
        repeat (8) @(posedge clk);
        rst_n <= 1'b1;

        for (int r = 1; r <= ROUNDS; r++) begin
            @(posedge clk);
            sync  <= 1'b1;
            round = r;
            repeat (2) @(posedge clk);

            rx_level    = r % 8;
            tx_level    = (r / 8) % 8;
            rx_position = $urandom_range(7);
            tx_position = $urandom_range(7);
            rx_phase0   = (r % 5 == 0) ? 255 : (r % 5 == 1) ? 0 : $urandom_range(255);
            tx_phase0   = (r % 7 == 0) ? 255 : (r % 7 == 1) ? 0 : $urandom_range(255);
            rx_start    = 2048 * rx_level + 256 * rx_position + rx_phase0;
            tx_start    = 2048 * tx_level + 256 * tx_position + tx_phase0;
            rx_left     = $urandom_range(2200);
            tx_left     = $urandom_range(2200);
            if (rx_start + rx_left > 16383)
                rx_left = 16383 - rx_start;
            if (tx_start + tx_left > 16383)
                tx_left = 16383 - tx_start;
            rx_spread   = spread_of(r);
            tx_spread   = spread_of(r + 1);
            rx_delay   <= 14'(rx_start);
            tx_delay   <= 14'(tx_start);
            repeat (3) @(posedge clk);

            // the sync register falls on this edge
            sync      <= 1'b0;
            sync_time = $realtime;
            sync_tick = ticks;
            for (int i = 0; i < 8; i++) begin
                rx_read[i] = -1e9;
                tx_read[i] = -1e9;
            end
            fork
                rx_divider(r);
                tx_divider(r);
            join_none

            repeat (40) @(posedge clk);
            while (rx_left > 0 || tx_left > 0) begin
                step     = ($urandom_range(3) == 0) ? 1 : 16;
                rx_step  = (step < rx_left) ? step : rx_left;
                tx_step  = (step < tx_left) ? step : tx_left;
                rx_delay <= rx_delay + 14'(rx_step);
                tx_delay <= tx_delay + 14'(tx_step);
                rx_left  -= rx_step;
                tx_left  -= tx_step;
                repeat (4) @(posedge clk);
            end
            repeat (40) @(posedge clk);
        end

        round = ROUNDS + 1;
        $display("rx_words_checked = %0d", rx_checked);
        $display("tx_bytes_checked = %0d", tx_checked);
        $display("entry_reads = %0d", ages);
        $display("entry_writes = %0d", gaps);
        $display("worst_age_codes = %.1f", worst_age);
        $display("worst_gap_codes = %.1f", worst_gap);
        $display("gear_failures = %0d", failures);
        $finish;
    end

endmodule
