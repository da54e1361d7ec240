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
* steps of at most 0.5 ns: against 0.2 ns the figures moved by at most 0.03 V/us
* (slew), 0.16 ns (settling), 0.3 mV (overshoot) and 0.9 mV (vin kick) at ss_cold
* and ff_cold, at half the CPU time
.control
set num_threads=1
save vsrc vout vin
tran 0.2n 5.4u 0 0.5n uic
set wr_singlescale
set wr_vecnames
wrdata step.txt v(vsrc) v(vout) v(vin)
.endc
