* FORCE
.include $ROOT/benches/include/powerup.sp
.include $ROOT/benches/include/static_logic.sp
Vsrc vsrc 0 pwl(0 0.2 3u 0.2 3.001u 1.7 4.2u 1.7 4.201u 0.2)
Rsrc vsrc vin 10k
* sre_en is tied high in use and low for the nosre bench
Rsre_high vdda sre_en {sre > 0.5 ? 1k : 1g}
Rsre_low sre_en 0 {sre > 0.5 ? 1g : 1k}

.include $ROOT/benches/include/dut.sp

.option method=gear reltol=1e-4

* MEASURES
* slew and settling come from the written waveform, in step_post.py
.control
set num_threads=1
save vsrc vout vin
tran 0.2n 5.4u uic
set wr_singlescale
set wr_vecnames
wrdata step.txt v(vsrc) v(vout) v(vin)
.endc
