// galram_seq: the clocked read/write sequencer of the galram macro.
//
// One access per clock cycle (40 MHz, 25 ns):
//   rising clk edge with ce & ready & !stby:
//     registers we, addr, din; drives a and d (held until the next access);
//     ren = !we and wen = we, each held from this rising edge to the next (both
//     low in idle cycles); raises pre_n (precharge off) and wl_en.
//   falling clk edge: wl_en and pre_n fall together (the macro orders
//     precharge after its own delayed wordline enable).
//   no access: pre_n low (precharge on), wl_en, wen and ren low.
//
// wen is a level, like a, d and ren, because the write drivers inside the
// macro are timed by its delayed wordline enable and by done: a wen pulse
// that arrived late would shorten the write while the replica-timed wordline
// pulse does not wait for it. As a level it only has to settle before the
// delayed enable rises, the same bound as the address.
//
// The pulses come from flops only, never from the clock gated by data: a
// rising-edge flop toggles on each access, a falling-edge flop copies it, and
// their XOR is high from the rising edge to the falling edge of an access
// cycle. Only one XOR input moves at a time, so the pulse has no glitch.
//
// Wake: after reset (rst_n, asynchronous, active low) and after stby falls,
// ready stays low and ce is ignored for WAKE_CYCLES rising edges. After reset
// the elevated cell ground GNDH charges from 0 V on the generator's 60 uA
// pull-up, boosted while gndh is far below its reference: 140 mV in 66-82 ns and
// 155-165 mV at the first access. After stby falls the generator's bias is back
// within a few nanoseconds (its current sources stay biased in standby), and the
// wake cycles let gndh settle from the mode change. 4 cycles of 25 ns = 100 ns.
// While stby is high ready is low and ce is ignored. stby is sampled on the
// rising edge.

// Every flop is reset, so every output is defined right after reset.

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

    // Pulse toggle: rising-edge toggle, falling-edge copy
    logic acc_tog_r, acc_tog_f;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            acc_tog_r <= 1'b0;
        else if (access)
            acc_tog_r <= ~acc_tog_r;
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            acc_tog_f <= 1'b0;
        else
            acc_tog_f <= acc_tog_r;
    end

    logic acc_pulse;
    assign acc_pulse = acc_tog_r ^ acc_tog_f;
    assign pre_n     = acc_pulse;
    assign wl_en     = acc_pulse;

endmodule
