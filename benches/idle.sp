* Tarcab supply current at rest

* FORCE
.include $ROOT/benches/include/powerup.sp
.include $ROOT/benches/include/static_logic.sp
Vsrc vsrc 0 0.95
Rsrc vsrc vin 10k
Rsre vdda sre_en 1k

.include $ROOT/benches/include/dut.sp

.option method=gear reltol=1e-4

* MEASURES
* taken from a transient after power-up, so no latch rests on a failed operating point
* The supplies are up at 1 us and the current is flat to 1 nA from 2.5 us, so
* the average runs over the last 0.5 us. Steps of up to 10 ns lost two mismatch
* samples to 'timestep too small' at iref during the ramp, so they stay at 1 ns.
.control
set num_threads=1
save vdda#branch vout
tran 1n 3u uic
meas tran idda avg i(vdda) from=2.5u to=3u
let idd_ua = -idda * 1e6
print idd_ua
.endc
.end
