* Tarcab input-referred noise

* PARAMETERS
.param vcm=0.95

* FORCE
.include $ROOT/benches/include/supplies.sp
.include $ROOT/benches/include/static_logic.sp
Vsrc vsrc 0 dc {vcm} ac 1
* the source resistor is made noiseless, so the figure is the buffer's own
Rsrc vsrc vin 10k noisy=0
Rsre vdda sre_en 1k

.include $ROOT/benches/include/dut.sp

.include $ROOT/benches/include/nodeset.sp
.option method=gear reltol=1e-4

* MEASURES
.control
set num_threads=1
op
noise v(vout) vsrc dec 20 1 100meg 1
setplot noise2

* the figures and the check that every path device makes noise are in noise_post.py
print all > noise.txt
.endc
.end
