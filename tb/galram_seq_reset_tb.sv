// Reset test of the sequencer and the model's q in Icarus
`timescale 1ns / 1ps

module galram_seq_reset_tb;

    localparam real PERIOD_NS   = 25.0;
    localparam real T_SEQ_NS    = 0.8;
    localparam real DRIVE_NS    = 2.5;
    localparam real CHECK_NS    = 1.0;
    localparam int  WAKE_CYCLES = 4;
    localparam int  MAX_CYCLES  = 200;

    // The clock starts only after reset is asserted, so the first samples show
    // that reset alone, without a clock edge, defines every output.
    logic clk = 1'b0;
    logic clk_run = 1'b0;
    always #(PERIOD_NS / 2) if (clk_run) clk = ~clk;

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

    wire        macro_pre_n, macro_wl_en, macro_wen, macro_ren;
    wire [3:0]  macro_a;
    wire [15:0] macro_d;
    assign #(T_SEQ_NS) {macro_pre_n, macro_wl_en, macro_wen, macro_ren, macro_a, macro_d}
        = {pre_n, wl_en, wen, ren, a, d};

    galram_model macro (
        .pre_n(macro_pre_n), .wl_en(macro_wl_en), .wen(macro_wen), .ren(macro_ren),
        .stby, .a(macro_a), .d(macro_d), .q
    );

    // Unknown bit count
    int   unknowns = 0;
    int   samples_reset = 0;
    int   samples_run = 0;
    int   samples_q = 0;
    logic sampling = 1'b0;
    logic q_defined = 1'b0;

    task automatic sample(input string when);
        logic [24:0] outputs;
        int count;
        outputs = {pre_n, wl_en, wen, ren, ready, a, d};
        count = 0;
        for (int i = 0; i < 25; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                count++;
        if (q_defined) begin
            for (int i = 0; i < 16; i++)
                if (q[i] !== 1'b0 && q[i] !== 1'b1)
                    count++;
            samples_q++;
        end
        if (rst_n === 1'b1)
            samples_run++;
        else
            samples_reset++;
        if (count > 0)
            $display("UNKNOWN at %0.3f ns (%s): %0d bits, pre_n %b wl_en %b wen %b ren %b ready %b a %b d %b q %b",
                     $realtime, when, count, pre_n, wl_en, wen, ren, ready, a, d, q);
        unknowns += count;
    endtask

    always @(posedge clk) begin
        #(CHECK_NS);
        if (sampling)
            sample("after the rising edge");
    end

    always @(negedge clk) begin
        #(CHECK_NS);
        if (sampling)
            sample("after the falling edge");
    end

    // Inputs change DRIVE_NS after the falling edge
    task automatic drive(input logic ce_i, input logic we_i, input logic [3:0] addr_i,
                         input logic [15:0] din_i);
        @(negedge clk);
        #(DRIVE_NS);
        ce = ce_i;
        we = we_i;
        addr = addr_i;
        din = din_i;
    endtask

    // Inputs left unknown through reset and wake, where the sequencer must ignore them
    task automatic unknown_inputs(input int n);
        repeat (n) drive('x, 'x, 'x, 'x);
    endtask

    task automatic release_reset();
        @(negedge clk);
        #(DRIVE_NS);
        rst_n = 1'b1;
        stby = 1'b0;
        unknown_inputs(WAKE_CYCLES - 1);
    endtask

    initial begin
        {rst_n, ce, we, stby, addr, din} = 'x;

        // Reset without a clock
        #1;
        rst_n = 1'b0;
        sampling = 1'b1;
        #1 sample("in reset, clock stopped");
        #4 sample("in reset, clock stopped");
        #4 sample("in reset, clock stopped");

        // Clock on, reset held for three rising edges
        clk_run = 1'b1;
        unknown_inputs(3);
        release_reset();

        // A write and a read; q counts from the falling edge of the read's cycle,
        // because the access time is well inside the first half cycle
        drive(1'b1, 1'b1, 4'd5, 16'h3c5a);
        drive(1'b1, 1'b0, 4'd5, 16'h0000);
        fork
            begin
                @(posedge clk);
                @(negedge clk);
                q_defined = 1'b1;
            end
        join_none
        drive(1'b1, 1'b1, 4'd6, 16'hc3a5);
        drive(1'b1, 1'b0, 4'd6, 16'hffff);
        drive(1'b0, 1'b0, 4'd0, 16'h0000);

        // Reset 3 ns into a read's wordline pulse
        drive(1'b1, 1'b0, 4'd5, 16'h0000);
        @(posedge clk);
        #3.0;
        rst_n = 1'b0;
        {ce, we, addr, din} = 'x;
        unknown_inputs(2);
        release_reset();

        drive(1'b1, 1'b1, 4'd7, 16'h0ff0);
        drive(1'b1, 1'b0, 4'd7, 16'h0000);
        drive(1'b0, 1'b0, 4'd0, 16'h0000);
        drive(1'b0, 1'b0, 4'd0, 16'h0000);

        // Every phase must have been sampled
        if (samples_reset == 0 || samples_run == 0 || samples_q == 0)
            $fatal(1, "galram_seq_reset_tb: samples in reset %0d, running %0d, with q %0d",
                   samples_reset, samples_run, samples_q);
        $display("reset_samples = %0d", samples_reset + samples_run);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

    initial begin
        repeat (MAX_CYCLES) @(posedge clk);
        $fatal(1, "galram_seq_reset_tb: no end after %0d cycles", MAX_CYCLES);
    end

endmodule
