// galram_model_sweep: the model's write margin and leakage at the points of a sweep.
//
// Reads sweep_points.txt, one point a line ("wm VDD GNDH" in V, or "leak TEMP_C"),
// and prints each with the model's figure (mV or uA). The parameters come from
// galram_model_params.svh, as in galram_model_read.

`timescale 1ns / 1ps

module galram_model_sweep;

    logic        pre_n = 1'b0, wl_en = 1'b0, wen = 1'b0, ren = 1'b0, stby = 1'b0;
    logic [3:0]  a = '0;
    logic [15:0] d = '0;
    logic [15:0] q;

    galram_model #(
`include "galram_model_params.svh"
    ) dut (.*);

    int    file, fields;
    string kind;
    real   x, y;

    initial begin
        file = $fopen("sweep_points.txt", "r");
        if (file == 0) begin
            $display("error: sweep_points.txt cannot be opened");
            $fatal(1);
        end
        while (!$feof(file)) begin
            fields = $fscanf(file, "%s", kind);
            if (fields != 1)
                break;
            if (kind == "wm") begin
                fields = $fscanf(file, "%f %f\n", x, y);
                if (fields != 2) begin
                    $display("error: a wm point needs VDD and GNDH");
                    $fatal(1);
                end
                $display("wm %.4f %.4f %.4f", x, y, dut.write_margin_mv(x, y));
            end else if (kind == "leak") begin
                fields = $fscanf(file, "%f\n", x);
                if (fields != 1) begin
                    $display("error: a leak point needs a temperature");
                    $fatal(1);
                end
                $display("leak %.4f %.6g", x, dut.array_leakage_ua(x));
            end else begin
                $display("error: unknown point '%s'", kind);
                $fatal(1);
            end
        end
        $fclose(file);
        $finish;
    end

endmodule
