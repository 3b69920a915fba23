// galram_seq: the clocked read/write sequencer of the galram macro.
//
// On a rising clk edge with ce, ready and !stby the sequencer registers we, addr
// and din, drives a and d until the next access and wen or ren for the cycle,
// and raises pre_n (precharge off) and wl_en until the falling edge. In other
// cycles pre_n, wl_en, wen and ren stay low. After reset and after stby falls,
// ready stays low and ce is ignored for WAKE_CYCLES rising edges while gndh
// settles.

module galram_seq #(
    parameter int WAKE_CYCLES = 4  // rising edges ignored after reset or stby fall; >= 1
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        ce,
    input  logic        we,
    input  logic        stby,
    input  logic [3:0]  addr,
    input  logic [15:0] din,
    output logic        pre_n,
    output logic        wl_en,
    output logic        wen,
    output logic        ren,
    output logic        ready,
    output logic [3:0]  a,
    output logic [15:0] d
);

    if (WAKE_CYCLES < 1) begin : g_wake_check
        $error("galram_seq: WAKE_CYCLES must be at least 1");
    end

    localparam int CW = (WAKE_CYCLES < 2) ? 1 : $clog2(WAKE_CYCLES + 1);
    localparam logic [CW-1:0] WAKE_LOAD = CW'(WAKE_CYCLES);

    // An access is accepted on this rising edge.
    logic access;
    assign access = ce & ready & ~stby;

    // Wake counter: loaded by reset and by standby, counts rising edges down.
    // After a reset with vdd and ibias up, gndh charges from 0 V on the
    // generator's boosted 60 uA pull-up (140 mV in 66-82 ns, 155-165 mV at the
    // first access). After stby falls the bias is back within a few
    // nanoseconds, and the wake cycles let gndh settle from the mode change.
    // 4 cycles of 25 ns = 100 ns.
    logic [CW-1:0] wake_cnt;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            wake_cnt <= WAKE_LOAD;
            ready    <= 1'b0;
        end else if (stby) begin
            wake_cnt <= WAKE_LOAD;
            ready    <= 1'b0;
        end else if (wake_cnt != '0) begin
            wake_cnt <= wake_cnt - 1'b1;
            ready    <= (wake_cnt == CW'(1));
        end else begin
            ready    <= 1'b1;
        end
    end

    // Address, data, read and write enables, launched on the rising edge.
    // wen is a level like ren, because the macro times its write drivers from its
    // own delayed wordline enable and done, and a late wen pulse would shorten
    // the write.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            a   <= '0;
            d   <= '0;
            ren <= 1'b0;
            wen <= 1'b0;
        end else begin
            ren <= access & ~we;
            wen <= access & we;
            if (access) begin
                a <= addr;
                d <= din;
            end
        end
    end

    // Pulses
    // Accesses take turns on two pairs of flops. A pair's launch flop rises on
    // the rising edge of its access, and its armed flop, a falling-edge copy of
    // the launch flop's complement, falls half a cycle later, so the pulse is the
    // OR of (launch & armed) over the pairs. A launch flop falls only while its
    // armed flop is low, and an armed flop rises only while its launch flop is
    // low, so neither return moves the pulse (the SDC declares those two
    // transitions false). Alternating the pairs gives back-to-back accesses a
    // fresh rising edge each.
    logic       pair;
    logic [1:0] taken;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            pair <= 1'b0;
        else if (access)
            pair <= ~pair;
    end

    // Copy of the launch flops for the armed flops to read, so that every
    // launch flop drives only its own gate
    (* keep *)
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            taken <= '0;
        else
            taken <= {access & pair, access & ~pair};
    end

    // One set of flops and gates for each port. The flow would otherwise merge
    // the copies and drive both ports from one gate, 0.2 ns slower.
    logic [1:0] pulse;

    for (genvar p = 0; p < 2; p++) begin : g_pulse
        logic [1:0] launch, armed;
        (* keep *) logic [1:0] fire_n;

        (* keep *)
        always_ff @(posedge clk or negedge rst_n) begin
            if (!rst_n)
                launch <= '0;
            else
                launch <= {access & pair, access & ~pair};
        end

        (* keep *)
        always_ff @(negedge clk or negedge rst_n) begin
            if (!rst_n)
                armed <= '0;
            else
                armed <= ~taken;
        end

        // NAND into NAND: fire_n is kept so that synthesis cannot fold the two
        // levels into an AND-OR cell, whose stacked pull-up is 0.3 ns slower.
        assign fire_n   = ~(launch & armed);
        assign pulse[p] = ~&fire_n;
    end

    assign pre_n = pulse[0];
    assign wl_en = pulse[1];

endmodule
