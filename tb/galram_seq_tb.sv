// Self-checking testbench of the sequencer driving the macro's model
`timescale 1ns / 1ps

module galram_seq_tb;

    localparam real PERIOD_NS   = 25.0;
    localparam real T_SEQ_NS    = 0.8;
    localparam real DRIVE_NS    = 2.5;
    localparam real CHECK_NS    = 1.0;
    localparam real SETTLE_NS   = 0.001;
    localparam int  WAKE_CYCLES = 4;
    localparam int  RANDOM_COUNT = 400;
    localparam int  MAX_CYCLES  = 2000;

    // Clock and pins
    logic clk = 1'b0;
    always #(PERIOD_NS / 2) clk = ~clk;

    logic        rst_n, ce, we, stby;
    logic [3:0]  addr;
    logic [15:0] din;

    logic        pre_n, wl_en, wen, ren, ready;
    logic [3:0]  a;
    logic [15:0] d;
    logic [15:0] q;

    galram_seq #(.WAKE_CYCLES(WAKE_CYCLES)) dut (
        .clk, .rst_n, .ce, .we, .stby, .addr, .din,
        .pre_n, .wl_en, .wen, .ren, .ready, .a, .d
    );

    // The macro sees the sequencer's outputs t_seq after the clock edge, as on
    // silicon, so the model's q lands at its full access time.
    wire        macro_pre_n, macro_wl_en, macro_wen, macro_ren;
    wire [3:0]  macro_a;
    wire [15:0] macro_d;
    assign #(T_SEQ_NS) {macro_pre_n, macro_wl_en, macro_wen, macro_ren, macro_a, macro_d}
        = {pre_n, wl_en, wen, ren, a, d};

    galram_model macro (
        .pre_n(macro_pre_n), .wl_en(macro_wl_en), .wen(macro_wen), .ren(macro_ren),
        .stby, .a(macro_a), .d(macro_d), .q
    );

    // Failure log
    int failures = 0;

    task automatic fail(input string what);
        failures++;
        $display("FAIL at %0.3f ns: %s", $realtime, what);
    endtask

    // Reference memory and expected state
    logic [15:0] ref_mem   [16];
    logic        ref_known [16];
    logic        exp_ready = 1'b0;
    int          wake_edges = 0;
    logic        armed = 1'b0;

    // The cycle in progress, from the last rising edge
    logic        cycle_access = 1'b0;
    logic        cycle_we = 1'b0;
    logic [3:0]  cycle_a = '0;
    logic [15:0] cycle_d = '0;
    logic        hold_window = 1'b0;
    logic        read_due = 1'b0;
    logic        read_known = 1'b0;
    logic [3:0]  read_a = '0;
    logic [15:0] read_expect = '0;
    logic        q_may_change = 1'b0;

    int reads_checked = 0;
    int reads_unknown = 0;
    int writes_done = 0;
    int reads_issued = 0;
    int cycles = 0;

    initial begin
        for (int i = 0; i < 16; i++) begin
            ref_mem[i] = '0;
            ref_known[i] = 1'b0;
        end
    end

    function automatic logic has_unknown();
        return ^{pre_n, wl_en, wen, ren, ready, a, d} === 1'bx;
    endfunction

    // Rising edge: read due, expected access, wake count
    always @(posedge clk) begin
        cycles++;
        if (read_due) begin
            if (!read_known) begin
                reads_unknown++;
            end else begin
                reads_checked++;
                if (q !== read_expect)
                    fail($sformatf("read of word %0d returned q %h, expected %h",
                                   read_a, q, read_expect));
            end
        end
        read_due = 1'b0;
        q_may_change = 1'b0;
        hold_window = 1'b0;

        if (armed && rst_n === 1'b1) begin
            cycle_access = (ce === 1'b1) && exp_ready && (stby === 1'b0);
            cycle_we = we;
            cycle_a = addr;
            cycle_d = din;
            if (cycle_access && we) begin
                ref_mem[addr] = din;
                ref_known[addr] = 1'b1;
                writes_done++;
            end else if (cycle_access) begin
                read_due = 1'b1;
                read_a = addr;
                read_known = ref_known[addr];
                read_expect = ref_mem[addr];
                q_may_change = 1'b1;
            end

            if (stby !== 1'b0) begin
                wake_edges = 0;
                exp_ready = 1'b0;
            end else if (!exp_ready) begin
                wake_edges++;
                exp_ready = (wake_edges == WAKE_CYCLES);
            end
        end else begin
            cycle_access = 1'b0;
        end
    end

    // Launch check, just after the rising edge
    always @(posedge clk) begin
        #(CHECK_NS);
        if (armed) begin
            check_common("after the rising edge");
            if (rst_n === 1'b1) begin
                if (pre_n !== cycle_access || wl_en !== cycle_access)
                    fail($sformatf("pre_n %b wl_en %b, expected %b (ce %b, expected ready %b, stby %b)",
                                   pre_n, wl_en, cycle_access, ce, exp_ready, stby));
                if (wen !== (cycle_access & cycle_we) || ren !== (cycle_access & ~cycle_we))
                    fail($sformatf("wen %b ren %b, expected %b %b",
                                   wen, ren, cycle_access & cycle_we, cycle_access & ~cycle_we));
                if (cycle_access && a !== cycle_a)
                    fail($sformatf("a %h, expected %h", a, cycle_a));
                if (cycle_access && cycle_we && d !== cycle_d)
                    fail($sformatf("d %h, expected %h on a write", d, cycle_d));
                hold_window = 1'b1;
            end
        end
    end

    // Fall check: precharge back on, wordline enable low
    always @(negedge clk) begin
        #(CHECK_NS);
        if (armed) begin
            check_common("after the falling edge");
            if (pre_n !== 1'b0 || wl_en !== 1'b0)
                fail($sformatf("pre_n %b wl_en %b in the second half of the cycle", pre_n, wl_en));
        end
    end

    task automatic check_common(input string when);
        if (has_unknown())
            fail($sformatf("unknown output %s: pre_n %b wl_en %b wen %b ren %b ready %b a %b d %b",
                           when, pre_n, wl_en, wen, ren, ready, a, d));
        if (ready !== exp_ready)
            fail($sformatf("ready %b %s, expected %b (%0d rising edges since reset or standby)",
                           ready, when, exp_ready, wake_edges));
        if (rst_n !== 1'b1 && (pre_n !== 1'b0 || wl_en !== 1'b0 || wen !== 1'b0 || ren !== 1'b0))
            fail($sformatf("access in reset: pre_n %b wl_en %b wen %b ren %b", pre_n, wl_en, wen, ren));
    endtask

    // Protocol monitors
    always @(posedge ready)
        if (armed && rst_n === 1'b1 && wake_edges != WAKE_CYCLES)
            fail($sformatf("ready rose %0d rising edges after reset or standby, expected %0d",
                           wake_edges, WAKE_CYCLES));

    // Judged a picosecond after each change, because an asynchronous reset drops
    // ready and the wordline enable in the same time step in either order.
    always @(wen or ren) begin
        #(SETTLE_NS);
        if (wen === 1'b1 && ren === 1'b1)
            fail("wen and ren both high");
    end

    always @(pre_n or wl_en or ready or stby) begin
        #(SETTLE_NS);
        if (armed && (pre_n === 1'b1 || wl_en === 1'b1) && (ready !== 1'b1 || stby !== 1'b0))
            fail($sformatf("access with ready %b stby %b: pre_n %b wl_en %b",
                           ready, stby, pre_n, wl_en));
    end

    always @(a or d or wen or ren)
        if (hold_window && rst_n === 1'b1)
            fail($sformatf("a %h d %h wen %b ren %b changed inside the cycle", a, d, wen, ren));

    logic [15:0] q_last;
    always @(q) begin
        if (armed && !q_may_change && cycle_access)
            fail($sformatf("q changed from %h to %h in a write cycle", q_last, q));
        else if (armed && !q_may_change)
            fail($sformatf("q changed from %h to %h outside a read", q_last, q));
        q_last = q;
    end

    // Reset: the word being written may be cut short
    always @(negedge rst_n) begin
        if (armed && cycle_access && cycle_we && wl_en === 1'b1)
            ref_known[cycle_a] = 1'b0;
        if (cycle_access && !cycle_we)
            read_due = 1'b0;
        armed = 1'b1;
        exp_ready = 1'b0;
        wake_edges = 0;
        cycle_access = 1'b0;
        hold_window = 1'b0;
    end

    // Stimulus: inputs change DRIVE_NS after the falling edge
    int seed = 32'h5eed_0416;

    task automatic drive(input logic ce_i, input logic we_i, input logic [3:0] addr_i,
                         input logic [15:0] din_i);
        @(negedge clk);
        #(DRIVE_NS);
        ce = ce_i;
        we = we_i;
        addr = addr_i;
        din = din_i;
    endtask

    task automatic write_word(input logic [3:0] addr_i, input logic [15:0] din_i);
        drive(1'b1, 1'b1, addr_i, din_i);
    endtask

    task automatic read_word(input logic [3:0] addr_i);
        drive(1'b1, 1'b0, addr_i, $random(seed));
        reads_issued++;
    endtask

    // ce low, the other inputs moving, to show that nothing starts
    task automatic idle(input int n);
        repeat (n) drive(1'b0, $random(seed), $random(seed), $random(seed));
    endtask

    // Requests that must be ignored: during reset, standby or wake
    task automatic ignored(input int n);
        repeat (n) drive(1'b1, $random(seed), $random(seed), $random(seed));
    endtask

    task automatic wake(input logic release_reset);
        @(negedge clk);
        #(DRIVE_NS);
        if (release_reset)
            rst_n = 1'b1;
        stby = 1'b0;
        ce = 1'b1;
        we = 1'b1;
        addr = $random(seed);
        din = $random(seed);
        ignored(WAKE_CYCLES - 1);
    endtask

    task automatic standby(input int n);
        @(negedge clk);
        #(DRIVE_NS);
        stby = 1'b1;
        ce = 1'b1;
        we = 1'b1;
        ignored(n - 1);
        wake(1'b0);
    endtask

    task automatic read_all();
        for (int i = 0; i < 16; i++)
            read_word(i);
    endtask

    logic [15:0] data;
    logic [3:0]  word;
    int          pick;

    initial begin
        {ce, we, stby, addr, din} = 'x;
        #1;
        rst_n = 1'b0;
        stby = 1'b0;

        // Reset, requests ignored through reset and wake
        ignored(3);
        wake(1'b1);

        // Every word written and read
        for (int i = 0; i < 16; i++)
            write_word(i, 16'ha5c3 ^ (16'h1111 * i[15:0]));
        read_all();

        // Walking ones and zeros
        for (int b = 0; b < 16; b++) begin
            write_word(b[3:0], 16'h1 << b);
            write_word(~b[3:0], ~(16'h1 << b));
        end
        read_all();
        for (int b = 0; b < 16; b++) begin
            write_word(b[3:0], ~(16'h1 << b));
            read_word(b[3:0]);
            write_word(b[3:0], 16'h1 << b);
            read_word(b[3:0]);
        end

        // Write then read of the same word, back to back, and a same-data rewrite
        for (int i = 0; i < 16; i++) begin
            write_word(i, 16'hffff ^ (16'h0f0f << (i % 4)));
            read_word(i);
            write_word(i, 16'hffff ^ (16'h0f0f << (i % 4)));
            read_word(i);
        end

        // Reads apart by idle cycles, and a run of writes after a read
        read_word(4'd3);
        idle(3);
        read_word(4'd12);
        idle(1);
        write_word(4'd0, 16'h0000);
        write_word(4'd1, 16'hffff);
        write_word(4'd2, 16'h5555);
        write_word(4'd3, 16'haaaa);
        idle(2);
        read_all();

        // Seeded random accesses
        for (int n = 0; n < RANDOM_COUNT; n++) begin
            pick = $random(seed) & 7;
            word = $random(seed);
            data = $random(seed);
            if (pick == 0)
                idle(1);
            else if (pick < 4)
                write_word(word, data);
            else
                read_word(word);
        end

        // Standby entry and exit, a long and a one-cycle standby
        standby(6);
        read_all();
        write_word(4'd7, 16'h7e57);
        standby(1);
        read_word(4'd7);
        read_all();

        // Reset in mid-run, 3 ns into a write's wordline pulse
        write_word(4'd9, 16'hdead);
        @(posedge clk);
        #3.0;
        rst_n = 1'b0;
        ignored(2);
        wake(1'b1);
        read_all();
        write_word(4'd9, 16'hbeef);
        read_word(4'd9);
        idle(2);

        // Totals
        if (reads_checked + reads_unknown != reads_issued)
            fail($sformatf("%0d reads issued but %0d checked and %0d of unknown words",
                           reads_issued, reads_checked, reads_unknown));
        if (reads_unknown != 1)
            fail($sformatf("%0d reads of words cut short by a reset, expected 1 (word 9)",
                           reads_unknown));
        $display("cycles = %0d", cycles);
        $display("writes = %0d", writes_done);
        $display("reads_checked = %0d", reads_checked);
        $display("failures = %0d", failures);
        $finish;
    end

    // Bound by cycles in case the stimulus hangs
    initial begin
        repeat (MAX_CYCLES) @(posedge clk);
        $fatal(1, "galram_seq_tb: no end after %0d cycles", MAX_CYCLES);
    end

endmodule
