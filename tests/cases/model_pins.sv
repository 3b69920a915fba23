// The model's behaviour at the macro's pins: writes, reads, hold, standby, a lost write.

`timescale 1ns / 1ps

module model_pins;

    logic        pre_n = 1'b0, wl_en = 1'b0, wen = 1'b0, ren = 1'b0, stby = 1'b0;
    logic [3:0]  a = '0;
    logic [15:0] d = '0;
    logic [15:0] q, q_marginless;
    int          failures = 0;

    galram_model dut (.*);

    // no write margin at all: the cell never takes a new bit
    galram_model #(.WM_REF_MV(-50.0)) marginless (.pre_n, .wl_en, .wen, .ren, .stby, .a, .d, .q(q_marginless));

    task automatic access(input logic write, input logic [3:0] addr, input logic [15:0] data,
                          input real high_ns = 12.5);
        a = addr;
        d = data;
        wen = write;
        ren = !write;
        pre_n = 1'b1;
        wl_en = 1'b1;
        #(high_ns);
        pre_n = 1'b0;
        wl_en = 1'b0;
        #(25.0 - high_ns);
        wen = 1'b0;
        ren = 1'b0;
    endtask

    task automatic check(input logic [15:0] got, input logic [15:0] want, input string what);
        if (got !== want) begin
            $display("FAIL %s: %h, expected %h", what, got, want);
            failures++;
        end
    endtask

    realtime start;

    initial begin
        #10;

        // write, read back, hold
        access(1'b1, 4'd3, 16'ha5c3);
        access(1'b1, 4'd9, 16'h5a3c);
        access(1'b0, 4'd3, '0);
        check(q, 16'ha5c3, "read of word 3");
        access(1'b1, 4'd3, 16'hffff);
        check(q, 16'ha5c3, "q across a write");
        #50;
        check(q, 16'ha5c3, "q held");
        access(1'b0, 4'd9, '0);
        check(q, 16'h5a3c, "read of word 9");
        access(1'b0, 4'd3, '0);
        check(q, 16'hffff, "read of the rewritten word 3");

        // q moves access_ns - t_seq after wl_en, not before
        a = 4'd9; wen = 1'b0; ren = 1'b1; pre_n = 1'b1;
        start = $realtime;
        wl_en = 1'b1;
        @(q);
        if ($realtime - start < dut.access_time_ns - dut.T_SEQ_NS - 0.002
            || $realtime - start > dut.access_time_ns - dut.T_SEQ_NS + 0.002) begin
            $display("FAIL read delay %.3f ns, expected %.3f ns", $realtime - start,
                     dut.access_time_ns - dut.T_SEQ_NS);
            failures++;
        end
        #10 wl_en = 1'b0; pre_n = 1'b0; ren = 1'b0;
        #10;

        // a wl_en pulse shorter than the replica's timing loses the read
        access(1'b0, 4'd3, '0, 0.8);
        check(q, 'x, "read cut short by wl_en");

        // an access in standby loses the word and q
        stby = 1'b1;
        access(1'b0, 4'd9, '0);
        stby = 1'b0;
        check(q, 'x, "q after a read in standby");
        access(1'b0, 4'd9, '0);
        check(q, 'x, "word 9 after a read in standby");

        // without write margin the bits that change are lost
        marginless.word[5] = 16'h00ff;
        access(1'b1, 4'd5, 16'h0f0f);
        access(1'b0, 4'd5, '0);
        check(q_marginless, 16'b0000xxxxxxxx1111, "cell without margin after a write");

        $display("model_pins failures = %0d", failures);
        $finish;
    end

endmodule
