// galram_model: real-number model of the galram macro at the sequencer's pins.
//
// An access starts on the rise of wl_en, and the macro samples its pins t_in later,
// when its delayed wordline enable rises. A write stores d if the write margin at
// VDD and GNDH is positive, and a read sets q access_ns() - T_SEQ_NS after wl_en,
// which the output latch then holds. The defaults are the typical corner (tt,
// 1.8 V, 27 C), and the model bench fills every parameter from its block decks.

`timescale 1ns / 1ps

module galram_model #(
    // corner
    parameter real VDD = 1.8,
    parameter real GNDH = 0.15,
    parameter real TEMP_C = 27.0,
    parameter real T_SEQ_NS = 0.8,

    // access terms, ns
    parameter real T_IN_NS = 0.259,
    parameter real T_EN_NS = 0.582,
    parameter real T_RWL_NS = 0.442,
    parameter real T_RT_NS = 0.260,
    parameter real T_SA_NS = 0.198,
    parameter real T_OUT_NS = 0.085,

    // replica bitline
    parameter real C_RBL_FF = 17.3,
    parameter real V_M = 0.883,
    parameter real K_REPLICA = 4.0,
    parameter real I_CELL_UA = 106.2,

    // write margin about a reference point, mV and mV/V
    parameter real WM_REF_MV = 675.0,
    parameter real WM_VDD_REF = 1.8,
    parameter real WM_GNDH_REF = 0.11,
    parameter real WM_PER_VDD = 553.3,
    parameter real WM_PER_GNDH = 373.2,

    // array leakage: a floor and an Arrhenius term
    parameter real LEAK_FLOOR_UA = 1.14e-4,
    parameter real LEAK_REF_UA = 0.00353,
    parameter real LEAK_TEMP_REF_C = 27.0,
    parameter real LEAK_EA_EV = 0.566
) (
    input  logic        pre_n,
    input  logic        wl_en,
    input  logic        wen,
    input  logic        ren,
    input  logic        stby,
    input  logic [3:0]  a,
    input  logic [15:0] d,
    output logic [15:0] q
);

    // access time terms
    function automatic real t_replica_ns();
        // fF x V / uA is ns
        return C_RBL_FF * (VDD - V_M) / (K_REPLICA * I_CELL_UA);
    endfunction

    function automatic real t_done_ns();
        return T_IN_NS + T_EN_NS + T_RWL_NS + t_replica_ns() + T_RT_NS;
    endfunction

    function automatic real access_ns();
        return T_SEQ_NS + t_done_ns() + T_SA_NS + T_OUT_NS;
    endfunction

    // write margin and leakage
    function automatic real write_margin_mv(input real vdd, input real gndh);
        return WM_REF_MV + WM_PER_VDD * (vdd - WM_VDD_REF) + WM_PER_GNDH * (gndh - WM_GNDH_REF);
    endfunction

    localparam real KELVIN = 273.15;
    localparam real BOLTZMANN_EV = 8.617333e-5;

    function automatic real array_leakage_ua(input real temp_c);
        return LEAK_FLOOR_UA + LEAK_REF_UA * $exp(LEAK_EA_EV / BOLTZMANN_EV
            * (1.0 / (LEAK_TEMP_REF_C + KELVIN) - 1.0 / (temp_c + KELVIN)));
    endfunction

    // figures at this corner, for benches to read
    real access_time_ns;
    real write_margin_now_mv;
    real leakage_now_ua;
    initial begin
        access_time_ns = access_ns();
        write_margin_now_mv = write_margin_mv(VDD, GNDH);
        leakage_now_ua = array_leakage_ua(TEMP_C);
    end

    logic [15:0] word [16];
    initial begin
        for (int i = 0; i < 16; i++) word[i] = 'x;
        q = 'x;
    end

    // One access at a time. The delayed enable samples the pins; an access
    // whose wl_en falls before done loses its write or read.
    int      access_id = 0;
    int      cut_id = -1;
    realtime rise_time;

    always @(negedge wl_en) begin
        if ($realtime - rise_time < t_done_ns())
            cut_id = access_id;
    end

    always @(posedge wl_en) begin : access
        int id;
        logic [3:0]  addr;
        logic [15:0] data, stored;
        logic        write, read, standby, valid;

        access_id++;
        id = access_id;
        rise_time = $realtime;

        #(T_IN_NS);
        addr    = a;
        data    = d;
        write   = wen;
        read    = ren;
        standby = stby;

        // Standby, precharge still on, both enables or unknown controls give an
        // unknown word (writes) and an unknown q (reads).
        valid = (wl_en === 1'b1) && (standby === 1'b0) && (pre_n === 1'b1)
                && !$isunknown(write) && !$isunknown(read) && !(write && read);

        #(t_done_ns() - T_IN_NS);
        if (cut_id == id)
            valid = 1'b0;

        if (!valid) begin
            if (write !== 1'b0 || standby !== 1'b0)
                lose_word(addr);
            if (read !== 1'b0 || standby !== 1'b0)
                q <= #(T_SA_NS + T_OUT_NS) 'x;
        end else if (write) begin
            if ($isunknown(addr))
                lose_word(addr);
            else if (write_margin_mv(VDD, GNDH) > 0.0)
                word[addr] = data;
            else begin
                // too little margin: the bits that should change are lost
                stored = word[addr];
                for (int b = 0; b < 16; b++)
                    if (stored[b] !== data[b])
                        word[addr][b] = 1'bx;
            end
        end else if (read) begin
            if ($isunknown(addr))
                q <= #(T_SA_NS + T_OUT_NS) 'x;
            else
                q <= #(T_SA_NS + T_OUT_NS) word[addr];
        end
    end

    task automatic lose_word(input logic [3:0] addr);
        if ($isunknown(addr))
            for (int i = 0; i < 16; i++) word[i] = 'x;
        else
            word[addr] = 'x;
    endtask

endmodule
