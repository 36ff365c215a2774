`timescale 1ps / 1fs

module reset_tb;

    localparam realtime TICK = 5000;
    localparam realtime DRIVE = 1000;
    localparam realtime RESET_WIDTH = 2000;
    localparam int EDGES_AFTER = 4;
    localparam logic [15:0] KEPT = 16'h3c5a;
    localparam int KEPT_ROW = 5;
    localparam int CUT_ROW = 9;

    logic        clk = 0, rst_n = 'x, req = 0, we = 0;
    logic [3:0]  addr = 0;
    logic [15:0] din = 0;
    logic [15:0] dout;
    logic        busy;

    loftra_model dut (.*);

    always #(TICK / 2) clk = ~clk;

    int    unknown, resets;
    string SIGNALS [6] = '{"pre_n", "wen", "rs", "wl_en", "se", "busy"};

    task automatic step();
        @(posedge clk);
        #(DRIVE);
    endtask

    // Each output counts once per reset if it is unknown or away from its idle 0 as the reset is
    // released or just after any of the next few edges, with req low.
    task automatic check_idle(input string after);
        bit bad [6];
        logic [5:0] outputs;

        // cleared by hand, because Icarus keeps an automatic array from the call before
        for (int index = 0; index < 6; index++)
            bad[index] = 0;
        for (int edge_count = 0; edge_count <= EDGES_AFTER; edge_count++) begin
            if (edge_count > 0) begin
                @(posedge clk);
                #1;
            end
            outputs = {dut.pre_n, dut.wen, dut.rs, dut.wl_en, dut.se, busy};
            for (int index = 0; index < 6; index++)
                if (outputs[5 - index] !== 1'b0 && !bad[index]) begin
                    bad[index] = 1;
                    unknown++;
                    $display("FAIL after %s: %s is %b at edge %0d", after, SIGNALS[index], outputs[5 - index],
                             edge_count);
                end
        end
        resets++;
    endtask

    task automatic access(input bit writing, input int target, input logic [15:0] value);
        req = 1;
        we = writing;
        addr = target;
        din = value;
        step();
        req = 0;
        repeat (8) step();
    endtask

    // dout is held by the sense latch and not reset, so it is judged after a read
    task automatic read_back(input string after);
        access(0, KEPT_ROW, 0);
        if ($isunknown(dout)) begin
            unknown++;
            $display("FAIL after %s: dout is %h after a read of word %0d", after, dout, KEPT_ROW);
        end
    endtask

    initial begin
        // power-up
        #1 rst_n = 0;
        #(RESET_WIDTH);
        rst_n = 1;
        check_idle("power-up reset");
        access(1, KEPT_ROW, KEPT);
        read_back("power-up reset");

        // each tick of a read and a write
        for (int writing = 0; writing < 2; writing++)
            for (int cut = 0; cut < 8; cut++) begin : cut_access
                string name;

                name = $sformatf("reset in tick %0d of a %s", cut, writing ? "write" : "read");
                req = 1;
                we = writing;
                addr = CUT_ROW;
                din = ~KEPT;
                step();
                req = 0;
                repeat (cut) step();
                rst_n = 0;
                #(RESET_WIDTH);
                rst_n = 1;
                check_idle(name);
                read_back(name);
            end

        $display("resets = %0d", resets);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

    initial begin
        #(1.0e8);
        $fatal(1, "reset_tb: no end within 100 us");
    end

endmodule
