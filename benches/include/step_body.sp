* FORCE
.include $ROOT/benches/include/powerup.sp
.include $ROOT/benches/include/static_logic.sp
Vsrc vsrc 0 pwl(0 0.2 3u 0.2 3.001u 1.7 4.2u 1.7 4.201u 0.2)
Rsrc vsrc vin 10k
Vsre sre_en 0 pwl(0 0 1u {sre*vdd})

.include $ROOT/benches/include/dut.sp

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
