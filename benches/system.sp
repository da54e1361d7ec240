* Tarcab whole buffer with its calibration FSM: power-up, calibration, then both 1.5 V steps

* PARAMETERS
.param tclk=250n
* reset, enable and step times, overridden by make power-up with the supply delays
.param rst_at=2u en_at=2u step_at=28.5u
* load class code: 0 is 5 pF, 1 and 3 are 10 pF, 2 is 20 pF
.param load=0

* FORCE
.include $ROOT/benches/include/powerup.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
Vclk clk_src 0 pulse(0 {vddd} {tclk/2} 1n 1n {tclk/2-1n} {tclk})
Rclk clk_src clk 100
XCclk clk 0 cparasitic c=5f
Vrst rst_src 0 pwl(0 0 {rst_at} 0 {rst_at+1n} {vddd})
Rrst rst_src rst_n 1k
Ven en_src 0 pwl(0 0 {en_at} 0 {en_at+1n} {vddd})
Ren en_src en 1k
Vload1 load1_src 0 pwl(0 0 {vddd_at+1p} 0 {vddd_at+1u} {load >= 2 ? vddd : 0})
Rload1 load1_src load1 1k
Vload0 load0_src 0 pwl(0 0 {vddd_at+1p} 0 {vddd_at+1u} {load == 1 || load == 3 ? vddd : 0})
Rload0 load0_src load0 1k
Vsrc vsrc 0 pwl(0 0.2 {step_at} 0.2 {step_at+1n} 1.7 {step_at+1.2u} 1.7 {step_at+1.201u} 0.2)
Rsrc vsrc vin 10k
Rsre vdda sre_en 1k

* CALIBRATION FSM
.include $ROOT/benches/include/cal_logic.sp
Xcal clk rst_n en ready_d cmp_d load1 load0 bias_en_d slicer_en_d compare_d
+ trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d cal_done class10_d class20_d vddd tarcab_cal_logic

.include $ROOT/benches/include/dut.sp
XCdone cal_done 0 cparasitic c=5f

.option method=gear reltol=1e-4
.tran 1n {step_at+2.4u} uic

* MEASURES
* calibration cycles, trimmed offset, settling and the stress over every device come from
* the written waveform, in system_post.py
.control
set num_threads=1
* every circuit node, for the stress figures over every device; the PSP
* devices' own internal nodes are left out
save all nointernals
run
set filetype=binary
write system.raw
.endc
.end
