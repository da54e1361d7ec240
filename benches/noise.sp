* Tarcab input-referred noise

* PARAMETERS
.param vcm=0.95

* FORCE
.include $ROOT/benches/include/supplies.sp
.include $ROOT/benches/include/static_logic.sp
Vsrc vsrc 0 dc {vcm} ac 1
* the source resistor is made noiseless, so the figure is the buffer's own
Rsrc vsrc vin 10k noisy=0
Vsre sre_en 0 {vdd}

* DUT
.include $ROOT/spice/tarcab_analog.spice
Xdut vin vout iref sre_en bias_en_d slicer_en_d compare_d
+ trim0_d trim1_d trim2_d trim3_d trim4_d trim5_d ready_d cmp_d vdda vddd 0 tarcab_analog
XCload vout 0 cap_cmim w=57.7u l=57.7u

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
