`timescale 1ps / 1fs

module logic_tb;

    localparam realtime TICK = 5000;
    localparam realtime DRIVE = 1000;
    localparam realtime RESET_WIDTH = 2000;
    localparam realtime TIME_LIMIT = 20.0e9;
    localparam int PATTERNS = 9;

    logic        clk = 0, rst_n = 'x, req = 0, we = 0;
    logic [3:0]  addr = 0;
    logic [15:0] din = 0;
    logic [15:0] dout;
    logic        busy;

    loftra_model dut (.*);

    always #(TICK / 2) clk = ~clk;

    // failures and counts
    int failures, checks, accesses, reads_checked, cuts, timer_ticks;

    function automatic void check(input bit good, input string what);
        checks++;
        if (!good) begin
            failures++;
            $display("FAIL at %0.3f ns: %s", $realtime / 1000.0, what);
        end
    endfunction

    // expected phases
    function automatic logic [5:0] phases(input int at, input bit writing);
        logic precharge, wordline, enable, select, sense;

        precharge = at >= 1 && at <= 4;
        wordline = at == 2 || at == 3;
        enable = writing && wordline;
        select = writing ? (at == 5 || at == 6) : (at >= 1 && at <= 4);
        sense = !writing && (at == 3 || at == 4);
        return {precharge, enable, select, wordline, sense, at != 7};
    endfunction

    // reference sequencer and memory
    int          tick = 7;
    bit          write;
    int          starts;
    logic [3:0]  row;
    logic [15:0] data;
    logic [15:0] expected [16];
    bit          known [16];

    always @(posedge clk or negedge rst_n) begin
        if (rst_n !== 1'b1) begin
            // a write cut after its wordline rose leaves its word unknown
            if (rst_n === 1'b0 && tick != 7 && write && (tick == 2 || tick == 3)) begin
                known[row] = 0;
                cuts++;
            end
            tick = 7;
            write = 0;
        end else if (tick == 7) begin
            if (req === 1'b1) begin
                tick = 0;
                write = we;
                row = addr;
                data = din;
                starts++;
                accesses++;
            end
        end else begin
            tick++;
            if (tick == 4 && write) begin
                expected[row] = data;
                known[row] = 1;
            end
            if (tick == 5 && !write) begin
                reads_checked++;
                if (known[row])
                    check(dout === expected[row],
                          $sformatf("read of word %0d gave %h, not %h", row, dout, expected[row]));
                else
                    check(dout === 16'hxxxx,
                          $sformatf("read of word %0d, unknown after a cut write, gave %h", row, dout));
            end
        end
    end

    // phase outputs at every mid-tick
    string SIGNALS [6] = '{"pre_n", "wen", "rs", "wl_en", "se", "busy"};
    bit checking;

    always @(negedge rst_n) checking = 1;

    always @(negedge clk) begin : phase_check
        logic [5:0] actual, wanted;

        if (checking) begin
            actual = {dut.pre_n, dut.wen, dut.rs, dut.wl_en, dut.se, busy};
            wanted = phases(tick, write);
            for (int index = 0; index < 6; index++)
                check(actual[5 - index] === wanted[5 - index],
                      $sformatf("%s is %b in tick %0d of a %s, not %b", SIGNALS[index], actual[5 - index],
                                tick, write ? "write" : "read", wanted[5 - index]));
        end
    end

    // addr and din held while the wordline is open
    always @(negedge clk)
        if (rst_n === 1'b1 && (tick == 2 || tick == 3))
            check(addr === row && (!write || din === data),
                  $sformatf("bench moved addr or din in tick %0d of an access", tick));

    // start spacing
    // Count rising edges from the last start seen at busy. A start must come at least eight edges
    // later, and exactly eight when req was high at the eighth edge.
    int  edges;
    bit  started, eighth_req;
    logic busy_before;

    always @(posedge clk or negedge rst_n) begin
        if (rst_n !== 1'b1) begin
            started = 0;
        end else if (started) begin
            edges++;
            if (edges == 8)
                eighth_req = req === 1'b1;
        end
    end

    always @(negedge clk) begin
        if (checking && rst_n === 1'b1 && busy === 1'b1 && busy_before === 1'b0) begin
            if (started) begin
                check(edges >= 8, $sformatf("access started %0d ticks after the access before it", edges));
                if (eighth_req)
                    check(edges == 8, $sformatf("access with req held started %0d ticks after the access before it",
                                                edges));
            end
            started = 1;
            edges = 0;
        end
        busy_before = busy;
    end

    // refresh timer
    always @(posedge dut.tick) timer_ticks++;

    // stimulus
    task automatic step();
        @(posedge clk);
        #(DRIVE);
    endtask

    task automatic wait_tick(input int at);
        for (int count = 0; count < 16 && tick != at; count++)
            step();
        check(tick == at, $sformatf("bench waited 16 ticks for tick %0d", at));
    endtask

    // Drop req and raise it again in tick raise of the running access (a negative raise keeps it high),
    // and move addr and din only once the running access has closed its wordline. Returns after the
    // start edge.
    task automatic issue(input bit writing, input int target, input logic [15:0] value, input int raise,
                         input bit lower);
        int earlier;

        earlier = starts;
        if (raise >= 0) begin
            req = 0;
            if (tick != 7)
                wait_tick(raise);
        end
        req = 1;
        we = writing;
        for (int count = 0; count < 16 && tick >= 0 && tick <= 3; count++)
            step();
        addr = target;
        din = value;
        for (int count = 0; count < 16 && starts == earlier; count++)
            step();
        check(starts != earlier, "bench request not taken within 16 ticks");
        if (lower)
            req = 0;
    endtask

    task automatic settle();
        req = 0;
        wait_tick(7);
        step();
    endtask

    function automatic logic [15:0] pattern(input int index, input int target);
        case (index)
            0: return 16'h0000;
            1: return 16'hffff;
            2: return 16'h5555;
            3: return 16'haaaa;
            4: return 16'h0001 << target;
            5: return ~(16'h0001 << target);
            6: return {4{target[3:0]}};
            7: return ~{4{target[3:0]}};
            default: return 16'h9c31 ^ (16'h0101 * target);
        endcase
    endfunction

    // every word written and read back with req held through all of them
    task automatic write_all(input int index);
        for (int target = 0; target < 16; target++)
            issue(1, target, pattern(index, target), -1, 0);
        settle();
    endtask

    task automatic read_all();
        for (int target = 15; target >= 0; target--)
            issue(0, target, 0, -1, 0);
        settle();
    endtask

    task automatic reset_pulse();
        rst_n = 0;
        #(RESET_WIDTH);
        rst_n = 1;
    endtask

    int seed = 1;

    initial begin
        #1 rst_n = 0;

        // power-up reset across three edges
        repeat (3) step();
        rst_n = 1;
        repeat (2) step();

        // patterns
        for (int index = 0; index < PATTERNS; index++) begin
            write_all(index);
            read_all();
        end

        // req raised in each tick of a running access
        for (int first = 0; first < 2; first++)
            for (int second = 0; second < 2; second++)
                for (int raise = 0; raise < 8; raise++) begin
                    issue(first, raise, pattern(8, raise + first), -1, 1);
                    issue(second, 15 - raise, pattern(8, raise + second), raise, 1);
                    settle();
                end
        read_all();

        // reset in each tick of a read and a write, every word read back after it
        for (int writing = 0; writing < 2; writing++)
            for (int cut = 0; cut < 8; cut++) begin
                write_all(writing * 4 + cut % 4);
                issue(writing, cut * 2 + writing, 16'hc3a5 ^ cut, -1, 1);
                wait_tick(cut);
                reset_pulse();
                repeat (2) step();
                read_all();
            end

        // random traffic through three and a half timer intervals
        write_all(8);
        while ($realtime < (dut.first_tick_us + 3.5 * dut.interval_us) * 1.0e6) begin : traffic
            int kind, raise, gap;
            bit writing;
            logic [15:0] value;

            kind = $unsigned($random(seed)) % 8;
            writing = kind < 3;
            raise = kind == 7 ? $unsigned($random(seed)) % 8 : -1;
            value = $random(seed);
            issue(writing, $unsigned($random(seed)) % 16, value, raise, kind >= 6);
            if (kind == 6) begin
                gap = $unsigned($random(seed)) % 12;
                settle();
                repeat (gap) step();
            end
        end
        settle();
        read_all();

        // idle past the retention time, the timer alone keeping the words
        write_all(3);
        #((dut.retention_us + 2.0 * dut.interval_us) * 1.0e6);
        step();
        read_all();
        check(timer_ticks == $floor(($realtime / 1.0e6 - dut.first_tick_us) / dut.interval_us) + 1,
              $sformatf("%0d timer ticks", timer_ticks));

        $display("checks = %0d", checks);
        $display("accesses = %0d", accesses);
        $display("reads_checked = %0d", reads_checked);
        $display("cut_writes = %0d", cuts);
        $display("timer_ticks = %0d", timer_ticks);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #(TIME_LIMIT);
        $fatal(1, "logic_tb: no end within %0.0f us", TIME_LIMIT / 1.0e6);
    end

endmodule
