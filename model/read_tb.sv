`timescale 1ps / 1fs

module read_tb;

    localparam realtime TICK = 5000;
    localparam realtime FIRST_START = 10000;
    localparam logic [15:0] CHECKER = 16'h5555;
    localparam logic [15:0] INVERSE = 16'haaaa;

    logic        clk = 0, rst_n, req = 1, we = 0;
    logic [3:0]  addr = 14;
    logic [15:0] din = 0;
    logic [15:0] dout;
    logic        busy;
    realtime     edge_time, changed;

    loftra_model dut (.*);

    initial begin
        #(FIRST_START);
        forever begin
            clk = 1;
            #(TICK / 2);
            clk = 0;
            #(TICK / 2);
        end
    end

    // word 14 then word 15, each read moving every dout bit; the second one is timed
    initial begin
        #1 rst_n = 0;
        #1;
        dut.preset(14, INVERSE);
        dut.preset(15, CHECKER);
        dut.preset_dout(CHECKER);
        #(5000 - 2);
        rst_n = 1;
        #(FIRST_START + 8 * TICK - 2 * TICK - 5000);
        addr = 15;
        #(4 * TICK);
        req = 0;
        wait (dout === INVERSE);
        edge_time = FIRST_START + 8 * TICK + 2 * TICK;
        wait (dout === CHECKER);
        changed = $realtime;
        if (changed < edge_time)
            $fatal(1, "read_tb: dout moved before the wordline edge");
        $display("access_ns = %.4f", (changed - edge_time) / 1000.0);
        $display("split_mv = %.3f", dut.split_mv());
        $display("sense_ns = %.4f", dut.sense_ns(dut.split_mv()));
        $display("standby_ua = %.4f", dut.standby_ua());
        $display("refresh_ua = %.4f", dut.refresh_ua());
        $finish;
    end

    initial begin
        #(1000000);
        $fatal(1, "read_tb: no read within 1 us");
    end

endmodule
