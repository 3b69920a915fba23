// galram_model_read: times one read of the model, as the model bench's reference deck does.
//
// The pins move t_seq after each rising clk edge, as the sequencer's do: a write
// of a5c3 to word 15, then a read of it. The access is the read's clk edge to the
// change of q. The model's parameters come from galram_model_params.svh, which
// the model bench writes for the corner.

`timescale 1ns / 1ps

module galram_model_read;

    localparam real PERIOD_NS = 25.0;
    localparam logic [15:0] WORD = 16'ha5c3;

    logic        pre_n = 1'b0, wl_en = 1'b0, wen = 1'b0, ren = 1'b0, stby = 1'b0;
    logic [3:0]  a = '0;
    logic [15:0] d = '0;
    logic [15:0] q;

    galram_model #(
`include "galram_model_params.svh"
    ) dut (.*);

    realtime clock_edge;

    task automatic cycle(input logic write, input logic [3:0] addr, input logic [15:0] data);
        clock_edge = $realtime;
        #(dut.T_SEQ_NS);
        a = addr;
        d = data;
        wen = write;
        ren = !write;
        pre_n = 1'b1;
        wl_en = 1'b1;
        #(PERIOD_NS / 2.0 - dut.T_SEQ_NS);
        pre_n = 1'b0;
        wl_en = 1'b0;
        #(PERIOD_NS / 2.0);
    endtask

    initial begin
        #(PERIOD_NS);
        cycle(1'b1, 4'd15, WORD);
        fork
            cycle(1'b0, 4'd15, '0);
            begin
                #0;
                @(q);
                $display("model_access_ns = %.4f", $realtime - clock_edge);
            end
        join
        if (q !== WORD) begin
            $display("error: the model read %h from word 15, not %h", q, WORD);
            $fatal(1);
        end
        $finish;
    end

endmodule
