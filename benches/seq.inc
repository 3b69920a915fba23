* seq.inc: the galram sequencer in d_cosim for the whole-macro decks

* stimulus from the deck's dsrc model, one node per d_source column
* The deck also sets vdd and t_seq.
aseq_src [ sq_clk sq_rst_n sq_ce sq_we sq_stby sq_addr3 sq_addr2 sq_addr1 sq_addr0
+ sq_din15 sq_din14 sq_din13 sq_din12 sq_din11 sq_din10 sq_din9 sq_din8 sq_din7 sq_din6
+ sq_din5 sq_din4 sq_din3 sq_din2 sq_din1 sq_din0 ] dsrc

* sequencer
* A row can launch a group late with 'at', t_late_ad for a and d, t_late_wen for
* wen and t_late_en for wl_en (pre_n then leads it). All are 0 otherwise.
.param t_late_ad=0 t_late_wen=0 t_late_en=0
* d_cosim answers 0.1 ns early and each output passes a 0.1 ns buffer, so clk to
* the bridge outputs is exactly t_seq. XSPICE defaults to 1 ns of delay, so every
* delay on the path is set here. Port lists run from bit 24 down.
aseq [ sq_clk sq_rst_n sq_ce sq_we sq_stby sq_addr3 sq_addr2 sq_addr1 sq_addr0 sq_din15 sq_din14 sq_din13 sq_din12 sq_din11 sq_din10 sq_din9 sq_din8 sq_din7 sq_din6 sq_din5 sq_din4 sq_din3 sq_din2 sq_din1 sq_din0 ]
+ [ sq_pre_n sq_wl_en sq_wen sq_ren sq_ready sq_a3 sq_a2 sq_a1 sq_a0 sq_d15 sq_d14 sq_d13 sq_d12 sq_d11 sq_d10 sq_d9 sq_d8 sq_d7 sq_d6 sq_d5 sq_d4 sq_d3 sq_d2 sq_d1 sq_d0 ] galram_seq_cosim
.model galram_seq_cosim d_cosim(simulation="$ROOT/build/cosim/galram_seq_cosim.so"
+ delay={t_seq - 1e-10})
.model seq_buf d_buffer(rise_delay=0.1n fall_delay=0.1n input_load=1e-15)
.model seq_buf_ad d_buffer(rise_delay={1e-10 + t_late_ad} fall_delay={1e-10 + t_late_ad}
+ input_load=1e-15)
.model seq_buf_wen d_buffer(rise_delay={1e-10 + t_late_wen} fall_delay={1e-10 + t_late_wen}
+ input_load=1e-15)
.model seq_buf_en d_buffer(rise_delay={1e-10 + t_late_en} fall_delay={1e-10 + t_late_en}
+ input_load=1e-15)
asqb_pre_n sq_pre_n sqb_pre_n seq_buf
asqb_wl_en sq_wl_en sqb_wl_en seq_buf_en
asqb_wen sq_wen sqb_wen seq_buf_wen
asqb_ren sq_ren sqb_ren seq_buf
asqb_ready sq_ready sqb_ready seq_buf
asqb_a3 sq_a3 sqb_a3 seq_buf_ad
asqb_a2 sq_a2 sqb_a2 seq_buf_ad
asqb_a1 sq_a1 sqb_a1 seq_buf_ad
asqb_a0 sq_a0 sqb_a0 seq_buf_ad
asqb_d15 sq_d15 sqb_d15 seq_buf_ad
asqb_d14 sq_d14 sqb_d14 seq_buf_ad
asqb_d13 sq_d13 sqb_d13 seq_buf_ad
asqb_d12 sq_d12 sqb_d12 seq_buf_ad
asqb_d11 sq_d11 sqb_d11 seq_buf_ad
asqb_d10 sq_d10 sqb_d10 seq_buf_ad
asqb_d9 sq_d9 sqb_d9 seq_buf_ad
asqb_d8 sq_d8 sqb_d8 seq_buf_ad
asqb_d7 sq_d7 sqb_d7 seq_buf_ad
asqb_d6 sq_d6 sqb_d6 seq_buf_ad
asqb_d5 sq_d5 sqb_d5 seq_buf_ad
asqb_d4 sq_d4 sqb_d4 seq_buf_ad
asqb_d3 sq_d3 sqb_d3 seq_buf_ad
asqb_d2 sq_d2 sqb_d2 seq_buf_ad
asqb_d1 sq_d1 sqb_d1 seq_buf_ad
asqb_d0 sq_d0 sqb_d0 seq_buf_ad

* 0 to vdd with 0.2 ns edges and no delay of its own
.model seq_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1e-15 t_rise=0.2n t_fall=0.2n)

* outputs through 1 kOhm into the pins
* The 1 kOhm stands for a logic cell's output, outside the IP, and adds 10 ps
* per 10 fF of pin load.
aseq_dac [ sqb_pre_n sqb_wl_en sqb_wen sqb_ren sqb_ready sqb_a3 sqb_a2 sqb_a1 sqb_a0 sqb_d15
+ sqb_d14 sqb_d13 sqb_d12 sqb_d11 sqb_d10 sqb_d9 sqb_d8 sqb_d7 sqb_d6 sqb_d5 sqb_d4 sqb_d3 sqb_d2
+ sqb_d1 sqb_d0 ]
+ [ sqv_pre_n sqv_wl_en sqv_wen sqv_ren sqv_ready sqv_a3 sqv_a2 sqv_a1 sqv_a0 sqv_d15
+ sqv_d14 sqv_d13 sqv_d12 sqv_d11 sqv_d10 sqv_d9 sqv_d8 sqv_d7 sqv_d6 sqv_d5 sqv_d4
+ sqv_d3 sqv_d2 sqv_d1 sqv_d0 ] seq_dac
rseq_pre_n sqv_pre_n pre_n 1k
rseq_wl_en sqv_wl_en wl_en 1k
rseq_wen sqv_wen wen 1k
rseq_ren sqv_ren ren 1k
rseq_ready sqv_ready ready 1k
rseq_a3 sqv_a3 a3 1k
rseq_a2 sqv_a2 a2 1k
rseq_a1 sqv_a1 a1 1k
rseq_a0 sqv_a0 a0 1k
rseq_d15 sqv_d15 d15 1k
rseq_d14 sqv_d14 d14 1k
rseq_d13 sqv_d13 d13 1k
rseq_d12 sqv_d12 d12 1k
rseq_d11 sqv_d11 d11 1k
rseq_d10 sqv_d10 d10 1k
rseq_d9 sqv_d9 d9 1k
rseq_d8 sqv_d8 d8 1k
rseq_d7 sqv_d7 d7 1k
rseq_d6 sqv_d6 d6 1k
rseq_d5 sqv_d5 d5 1k
rseq_d4 sqv_d4 d4 1k
rseq_d3 sqv_d3 d3 1k
rseq_d2 sqv_d2 d2 1k
rseq_d1 sqv_d1 d1 1k
rseq_d0 sqv_d0 d0 1k

* clk, rst_n and stby
* clk comes from the same d_source bit with no series resistance, so it is the
* timing reference and no adc_bridge lies on the path. rst_n and stby change at
* the falling edge before their cycle.
aseq_ctl [sq_clk sq_rst_n sq_stby] [clk sqv_rst_n sqv_stby] seq_dac
rseq_rst_n sqv_rst_n rst_n 1k
rseq_stby sqv_stby stby 1k

* ngspice goes on with a warning when d_cosim cannot load its library (every
* output then stays low), so stop the run instead. Control blocks run in order,
* so this one runs before the deck's.
.control
set silent_fileio
fopen seq_fh $ROOT/build/cosim/galram_seq_cosim.so
if $seq_fh < 0
  echo "error: $ROOT/build/cosim/galram_seq_cosim.so is missing: run make cosim"
  quit 1
end
fclose $seq_fh
unset silent_fileio
.endc
