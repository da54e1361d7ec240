* Tarcab whole buffer with its calibration FSM: power-up, calibration, then both 1.5 V steps

* PARAMETERS
.param tclk=250n

* FORCE
.include $ROOT/benches/include/powerup.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
Vclk clk_src 0 pulse(0 {vddd} {tclk/2} 1n 1n {tclk/2-1n} {tclk})
Rclk clk_src clk 100
XCclk clk 0 cparasitic c=5f
Vrst rst_src 0 pwl(0 0 2u 0 2.001u {vddd})
Rrst rst_src rst_n 1k
Ven en_src 0 pwl(0 0 2u 0 2.001u {vddd})
Ren en_src en 1k
Vsrc vsrc 0 pwl(0 0.2 28.5u 0.2 28.501u 1.7 29.7u 1.7 29.701u 0.2)
Rsrc vsrc vin 10k
Rsre vdda sre_en 1k

* CALIBRATION FSM
* the RTL runs in Icarus through d_cosim, and the kit's buffers give its outputs real edges
* the input bridges use one threshold, because an unknown between two thresholds
* reads as a second posedge (0 to x to 1) and the FSM would count each clock edge twice
ain [clk rst_n en ready_d cmp_d] [clk_q rst_n_q en_q ready_q cmp_q] cal_adc
acal [clk_q rst_n_q en_q ready_q cmp_q]
+ [bias_en_q slicer_en_q compare_q trim5_q trim4_q trim3_q trim2_q trim1_q trim0_q cal_done_q] cal_fsm
aout [bias_en_q slicer_en_q compare_q trim5_q trim4_q trim3_q trim2_q trim1_q trim0_q cal_done_q]
+ [bias_en_a slicer_en_a compare_a trim5_a trim4_a trim3_a trim2_a trim1_a trim0_a cal_done_a] cal_dac
.model cal_adc adc_bridge(in_low={0.5*vddd} in_high={0.5*vddd})
.model cal_fsm d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/tarcab_cal.vvp"])
.model cal_dac dac_bridge(out_low=0 out_high={vddd})
Xbuf_bias bias_en_d bias_en_a vddd 0 sg13g2_buf_1
Xbuf_slicer slicer_en_d slicer_en_a vddd 0 sg13g2_buf_1
Xbuf_compare compare_d compare_a vddd 0 sg13g2_buf_1
Xbuf_trim5 trim5_d trim5_a vddd 0 sg13g2_buf_1
Xbuf_trim4 trim4_d trim4_a vddd 0 sg13g2_buf_1
Xbuf_trim3 trim3_d trim3_a vddd 0 sg13g2_buf_1
Xbuf_trim2 trim2_d trim2_a vddd 0 sg13g2_buf_1
Xbuf_trim1 trim1_d trim1_a vddd 0 sg13g2_buf_1
Xbuf_trim0 trim0_d trim0_a vddd 0 sg13g2_buf_1
Xbuf_done cal_done cal_done_a vddd 0 sg13g2_buf_1

.include $ROOT/benches/include/dut.sp
XCdone cal_done 0 cparasitic c=5f

.option method=gear reltol=1e-4

* MEASURES
* calibration cycles, trimmed offset, settling and node extremes come from the written waveform, in system_post.py
.control
set num_threads=1
save vsrc vin vout clk rst_n cal_done vdda xdut.vinn xdut.gp xdut.gn xdut.cpi xdut.cpo xdut.cni xdut.cno xdut.fold_l xdut.fold_r
tran 1n 30.9u uic
set wr_singlescale
set wr_vecnames
wrdata system.txt v(vsrc) v(vin) v(vout) v(clk) v(rst_n) v(cal_done) v(vdda) v(xdut.vinn) v(xdut.gp) v(xdut.gn) v(xdut.cpi) v(xdut.cpo) v(xdut.cni) v(xdut.cno) v(xdut.fold_l) v(xdut.fold_r)
.endc
.end
