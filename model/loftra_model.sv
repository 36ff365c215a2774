`timescale 1ps / 1fs

module loftra_model (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        req,
    input  logic        we,
    input  logic [3:0]  addr,
    input  logic [15:0] din,
    output logic [15:0] dout,
    output logic        busy
);

    // block figures at the corner
    real vdd;
    real interval_us, first_tick_us, timer_na;
    real clock_to_wordline_ns, wordline_ns, clock_to_se_ns, se_edge_ns;
    real periphery_idle_ua, sequencer_idle_ua, rows_idle_ua, refresh_charge_pc;
    real read_charge_fc, read_fall_ff, bitline_ff, column_idle_ua;
    real sense_ref_mv, sense_ref_ns, sense_slope_ns;
    real retention_us, qcrit_fc, rfa_ns;

    // read path
    // The charge that the cell draws through the wordline pulse falls linearly with the bitline level,
    // which adds read_fall_ff to the bitline.
    function automatic real split_mv();
        return 1000.0 * read_charge_fc / (bitline_ff + read_fall_ff);
    endfunction

    function automatic real sense_ns(input real split);
        return sense_ref_ns + sense_slope_ns * $ln(sense_ref_mv / split);
    endfunction

    // standby: the idle columns with their cells, the periphery, the rfa charge once an interval, the timer
    function automatic real refresh_ua();
        return refresh_charge_pc / interval_us;
    endfunction

    function automatic real standby_ua();
        return 16.0 * column_idle_ua + periphery_idle_ua + sequencer_idle_ua + rows_idle_ua
               + refresh_ua() + timer_na / 1000.0;
    endfunction

    // figures file, every name exactly once; lines from # on are comments
    localparam int FIGURES = 22;
    string NAMES [FIGURES] = '{
        "vdd", "interval_us", "first_tick_us", "timer_na",
        "clock_to_wordline_ns", "wordline_ns", "clock_to_se_ns", "se_edge_ns",
        "rfa_ns", "periphery_idle_ua", "sequencer_idle_ua", "rows_idle_ua",
        "refresh_charge_pc", "read_charge_fc", "read_fall_ff", "bitline_ff",
        "column_idle_ua", "sense_ref_mv", "sense_ref_ns", "sense_slope_ns",
        "retention_us", "qcrit_fc"
    };
    real figure [FIGURES];
    bit  given [FIGURES];

    function automatic void take_figures();
        vdd = figure[0];
        interval_us = figure[1];
        first_tick_us = figure[2];
        timer_na = figure[3];
        clock_to_wordline_ns = figure[4];
        wordline_ns = figure[5];
        clock_to_se_ns = figure[6];
        se_edge_ns = figure[7];
        rfa_ns = figure[8];
        periphery_idle_ua = figure[9];
        sequencer_idle_ua = figure[10];
        rows_idle_ua = figure[11];
        refresh_charge_pc = figure[12];
        read_charge_fc = figure[13];
        read_fall_ff = figure[14];
        bitline_ff = figure[15];
        column_idle_ua = figure[16];
        sense_ref_mv = figure[17];
        sense_ref_ns = figure[18];
        sense_slope_ns = figure[19];
        retention_us = figure[20];
        qcrit_fc = figure[21];
    endfunction

    initial begin : load
        string path, line, name, equals;
        int file, count, index;
        real value;

        if (!$value$plusargs("figures=%s", path))
            $fatal(1, "loftra_model: no +figures=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "loftra_model: cannot open %s", path);
        while ($fgets(line, file)) begin
            if (line.len() < 2 || line[0] == "#")
                continue;
            count = $sscanf(line, "%s %s %f", name, equals, value);
            if (count != 3)
                $fatal(1, "loftra_model: unread line in %s: %s", path, line);
            index = -1;
            for (int i = 0; i < FIGURES; i++)
                if (NAMES[i] == name)
                    index = i;
            if (equals != "=" || index < 0 || given[index])
                $fatal(1, "loftra_model: unknown or repeated figure %s", name);
            figure[index] = value;
            given[index] = 1;
        end
        $fclose(file);
        for (int i = 0; i < FIGURES; i++)
            if (!given[i])
                $fatal(1, "loftra_model: no figure %s in %s", NAMES[i], path);
        take_figures();
        if (split_mv() <= 0.0 || interval_us <= 0.0 || retention_us <= 0.0)
            $fatal(1, "loftra_model: figures out of range");
    end

    // sequencer
    logic pre_n, wen, rs, wl_en, se;

    sequencer u_sequencer (
        .clk, .rst_n, .req, .we, .pre_n, .wen, .rs, .wl_en, .se, .busy
    );

    // array
    logic [15:0] word [16];
    realtime     refreshed [16];
    bit          powered;

    function automatic void refresh_word(input int row);
        refreshed[row] = $realtime;
    endfunction

    // a word not refreshed within the retention time is lost
    function automatic logic [15:0] held(input int row);
        if (!powered || ($realtime - refreshed[row]) > retention_us * 1.0e6)
            return 'x;
        return word[row];
    endfunction

    // a word as a write and its refresh leave it, for testbenches that start from stored data
    task automatic preset(input int row, input logic [15:0] value);
        word[row] = value;
        refresh_word(row);
    endtask

    initial begin
        for (int row = 0; row < 16; row++) begin
            word[row] = 'x;
            refreshed[row] = 0;
        end
        powered = 1;
    end

    // refresh timer and rfa
    logic tick = 0;

    initial begin : timer
        #1;
        #(first_tick_us * 1.0e6 - 1);
        forever begin
            tick = 1;
            for (int row = 0; row < 16; row++) begin
                word[row] = held(row);
                refresh_word(row);
            end
            #(rfa_ns * 1.0e3);
            tick = 0;
            #(interval_us * 1.0e6 - rfa_ns * 1.0e3);
        end
    end

    // access
    // The decoder follows addr and the write drivers follow din for as long as wl_en and wen are high,
    // so both are sampled at every mid-tick and a change inside the access spoils the word. A write
    // cut short by a reset leaves its word unknown.
    logic [3:0]  row_open;
    logic [15:0] data_in;
    bit          open, writing;
    int          write_ticks;

    always @(negedge clk) begin
        if (wl_en) begin
            if (!open) begin
                row_open = addr;
                open = 1;
                writing = 0;
                write_ticks = 0;
                word[row_open] = held(row_open);
            end else if (addr !== row_open) begin
                word[row_open] = 'x;
                word[addr] = 'x;
            end
            if (wen) begin
                data_in = (!writing || din === data_in) ? din : 'x;
                writing = 1;
                write_ticks++;
            end
        end else if (open) begin
            if (writing)
                word[row_open] = write_ticks >= 2 ? data_in : 'x;
            open = 0;
        end
    end

    // A reset in tick 2 before the mid-tick sample ends a wordline pulse that the block above never
    // sees, so the addressed word is spoiled here. wl_en and wen still hold their values before the reset.
    always @(negedge rst_n)
        if (wl_en && wen && !open)
            word[addr] = 'x;

    // the access refresh rewrites the word as rs falls
    always @(negedge rs) refresh_word(row_open);

    // sense amplifier and its output latch
    always @(posedge se) begin : sense
        logic [15:0] value;
        real delay_ns;

        value = held(row_open);
        delay_ns = clock_to_se_ns + sense_ns(split_mv());
        dout <= #(delay_ns * 1.0e3) value;
    end

    initial dout = 'x;

    task automatic preset_dout(input logic [15:0] value);
        dout = value;
    endtask

    // soft errors
    // qcrit_fc is the primary charge that flips the weakest pair with a secondary of SECONDARY of it.
    // One node alone flips the cell only inside a refresh pulse, where the cell is a latch.
    localparam real SECONDARY = 0.15;

    task automatic strike(input int row, input int column, input real primary_fc, input real secondary_fc);
        if (primary_fc >= qcrit_fc && (secondary_fc >= SECONDARY * primary_fc || tick))
            word[row][column] = ~word[row][column];
    endtask

endmodule
