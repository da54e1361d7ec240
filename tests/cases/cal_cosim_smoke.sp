Tarcab calibration FSM through d_cosim, cmp held low

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vlogic = 1.2
.param cmp_level = 0

* SUPPLY AND STIMULUS
vddd vddd 0 {vlogic}
vclk clk 0 pulse(0 {vlogic} 125n 2n 2n 123n 250n)
vrst rst_n 0 pwl(0 0 1u 0 1.002u {vlogic})
ven en 0 {vlogic}
vready ready 0 {vlogic}
vcmp cmp 0 {cmp_level}
vload1 load1 0 0
vload0 load0 0 0

* CALIBRATION FSM
ain [clk rst_n en ready cmp load1 load0] [clk_d rst_n_d en_d ready_d cmp_d load1_d load0_d] cal_adc
acal [clk_d rst_n_d en_d ready_d cmp_d load1_d load0_d]
+ [bias_en_d slicer_en_d compare_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d cal_done_d class10_d class20_d]
+ cal_fsm
aout [bias_en_d slicer_en_d compare_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d cal_done_d class10_d class20_d]
+ [bias_en_b slicer_en_b compare_b trim5_b trim4_b trim3_b trim2_b trim1_b trim0_b cal_done_b class10_b class20_b]
+ cal_dac

.model cal_adc adc_bridge(in_low=0.6 in_high=0.6)
.model cal_fsm d_cosim(simulation="ivlng" sim_args=["build/rtl/tarcab_cal.vvp"])
.model cal_dac dac_bridge(out_low=0 out_high={vlogic})

* OUTPUT BUFFERS
xbias_en    bias_en    bias_en_b    vddd 0 sg13g2_buf_1
xslicer_en  slicer_en  slicer_en_b  vddd 0 sg13g2_buf_1
xcompare    compare    compare_b    vddd 0 sg13g2_buf_1
xtrim5      trim5      trim5_b      vddd 0 sg13g2_buf_1
xtrim4      trim4      trim4_b      vddd 0 sg13g2_buf_1
xtrim3      trim3      trim3_b      vddd 0 sg13g2_buf_1
xtrim2      trim2      trim2_b      vddd 0 sg13g2_buf_1
xtrim1      trim1      trim1_b      vddd 0 sg13g2_buf_1
xtrim0      trim0      trim0_b      vddd 0 sg13g2_buf_1
xcal_done   cal_done   cal_done_b   vddd 0 sg13g2_buf_1
xclass10    class10    class10_b    vddd 0 sg13g2_buf_1
xclass20    class20    class20_b    vddd 0 sg13g2_buf_1

.control
set num_threads=1
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
save v(clk) v(rst_n) v(cmp) v(cal_done) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
tran 2n 28u

* RELEASE AND CLOCK
meas tran t_release when v(rst_n)=0.6 rise=1
meas tran t_edge1 when v(clk)=0.6 rise=1 td=$&t_release
meas tran t_edge2 when v(clk)=0.6 rise=2 td=$&t_release
meas tran done_at_release find v(cal_done) at=$&t_release
let last = length(v(cal_done)) - 1
let done_at_end = v(cal_done)[last]

* cal_done is measured only when it is known to rise, since a failed meas leaves no value
if done_at_release gt 0.6
  echo "FAIL: cal_done already high at reset release"
  quit 1
end
if done_at_end lt 0.6
  echo "FAIL: cal_done never rose"
  quit 1
end
meas tran t_done when v(cal_done)=0.6 rise=1 td=$&t_release
let cal_cycles = floor((t_done - t_edge1) / (t_edge2 - t_edge1)) + 1

* FINAL CODE
let code = 32 * (v(trim5)[last] gt 0.6) + 16 * (v(trim4)[last] gt 0.6) + 8 * (v(trim3)[last] gt 0.6)
let code = code + 4 * (v(trim2)[last] gt 0.6) + 2 * (v(trim1)[last] gt 0.6) + (v(trim0)[last] gt 0.6)
let expected_code = 63 * (v(cmp)[last] lt 0.6)
echo "cal_cycles = $&cal_cycles"
echo "trim_code = $&code"

* Pass only on both checks, so that a vector lost to an error fails the run.
if cal_cycles eq 101
  if code eq expected_code
    echo "PASS"
    quit 0
  end
end
echo "FAIL: expected 101 cycles and trim code $&expected_code"
quit 1
.endc

.end
