* CALIBRATION FSM
* The RTL runs in Icarus through d_cosim, and the kit's buffers give its outputs
* real edges. The input bridges use one threshold, because an unknown between two
* thresholds reads as a second posedge (0 to x to 1) and the FSM would count each
* clock edge twice.
.subckt tarcab_cal_logic clk rst_n en ready cmp load1 load0 bias_en slicer_en compare
+ trim5 trim4 trim3 trim2 trim1 trim0 cal_done class10 class20 vddd
ain [clk rst_n en ready cmp load1 load0] [clk_q rst_n_q en_q ready_q cmp_q load1_q load0_q] cal_adc
acal [clk_q rst_n_q en_q ready_q cmp_q load1_q load0_q]
+ [bias_en_q slicer_en_q compare_q trim5_q trim4_q trim3_q trim2_q trim1_q trim0_q cal_done_q class10_q class20_q]
+ cal_fsm
aout [bias_en_q slicer_en_q compare_q trim5_q trim4_q trim3_q trim2_q trim1_q trim0_q cal_done_q class10_q class20_q]
+ [bias_en_a slicer_en_a compare_a trim5_a trim4_a trim3_a trim2_a trim1_a trim0_a cal_done_a class10_a class20_a]
+ cal_dac
.model cal_adc adc_bridge(in_low={0.5*vddd} in_high={0.5*vddd})
.model cal_fsm d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/tarcab_cal.vvp"])
.model cal_dac dac_bridge(out_low=0 out_high={vddd})
Xbuf_bias bias_en bias_en_a vddd 0 sg13g2_buf_1
Xbuf_slicer slicer_en slicer_en_a vddd 0 sg13g2_buf_1
Xbuf_compare compare compare_a vddd 0 sg13g2_buf_1
Xbuf_trim5 trim5 trim5_a vddd 0 sg13g2_buf_1
Xbuf_trim4 trim4 trim4_a vddd 0 sg13g2_buf_1
Xbuf_trim3 trim3 trim3_a vddd 0 sg13g2_buf_1
Xbuf_trim2 trim2 trim2_a vddd 0 sg13g2_buf_1
Xbuf_trim1 trim1 trim1_a vddd 0 sg13g2_buf_1
Xbuf_trim0 trim0 trim0_a vddd 0 sg13g2_buf_1
Xbuf_done cal_done cal_done_a vddd 0 sg13g2_buf_1
Xbuf_class10 class10 class10_a vddd 0 sg13g2_buf_1
Xbuf_class20 class20 class20_a vddd 0 sg13g2_buf_1
.ends
