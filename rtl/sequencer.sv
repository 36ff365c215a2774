module sequencer (
    input  logic clk,
    input  logic rst_n,
    input  logic req,
    input  logic we,
    output logic pre_n,
    output logic wen,
    output logic rs,
    output logic wl_en,
    output logic se,
    output logic busy
);

    // idle and tick 7 behave alike, so the counter rests at 7 between accesses
    logic [2:0] tick, tick_next;
    logic       write, write_next;
    logic       start;

    assign start      = (tick == 3'd7) && req;
    assign tick_next  = start ? 3'd0 : (tick == 3'd7) ? 3'd7 : tick + 3'd1;
    assign write_next = start ? we : write;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            tick  <= 3'd7;
            write <= 1'b0;
        end else begin
            tick  <= tick_next;
            write <= write_next;
        end
    end

    // outputs decoded from the next state into their own flops
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pre_n <= 1'b0;
            wen   <= 1'b0;
            rs    <= 1'b0;
            wl_en <= 1'b0;
            se    <= 1'b0;
            busy  <= 1'b0;
        end else begin
            pre_n <= tick_next >= 3'd1 && tick_next <= 3'd4;
            wen   <= write_next && (tick_next == 3'd2 || tick_next == 3'd3);
            // a write refreshes its word once the wordline is down, ending before tick 7
            rs    <= write_next ? (tick_next == 3'd5 || tick_next == 3'd6)
                                : (tick_next >= 3'd1 && tick_next <= 3'd4);
            wl_en <= tick_next == 3'd2 || tick_next == 3'd3;
            se    <= !write_next && (tick_next == 3'd3 || tick_next == 3'd4);
            busy  <= tick_next != 3'd7;
        end
    end

endmodule
