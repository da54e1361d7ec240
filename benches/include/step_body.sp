* FORCE
.include $ROOT/benches/include/powerup.sp
.include $ROOT/benches/include/static_logic.sp
Vsrc vsrc 0 pwl(0 0.2 3u 0.2 3.001u 1.7 4.2u 1.7 4.201u 0.2)
Rsrc vsrc vin 10k
Vsre sre_en 0 pwl(0 0 1u {sre*vdd})

* DUT
.include $ROOT/spice/tarcab_analog.spice
Xdut vin vout iref sre_en bias_en_d slicer_en_d compare_d
+ trim0_d trim1_d trim2_d trim3_d trim4_d trim5_d ready_d cmp_d vdda vddd 0 tarcab_analog
XCload vout 0 cap_cmim w=57.7u l=57.7u

.option method=gear reltol=1e-4

* MEASURES
* slew and settling come from the written waveform, in step_post.py
.control
set num_threads=1
save vsrc vout
tran 0.2n 5.4u uic
set wr_singlescale
set wr_vecnames
wrdata step.txt v(vsrc) v(vout)
.endc
