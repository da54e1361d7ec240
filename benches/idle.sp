* Tarcab supply current at rest

* FORCE
.include $ROOT/benches/include/powerup.sp
.include $ROOT/benches/include/static_logic.sp
Vsrc vsrc 0 0.95
Rsrc vsrc vin 10k
Vsre sre_en 0 pwl(0 0 1u {vdd})

* DUT
.include $ROOT/spice/tarcab_analog.spice
Xdut vin vout iref sre_en bias_en_d slicer_en_d compare_d
+ trim0_d trim1_d trim2_d trim3_d trim4_d trim5_d ready_d cmp_d vdda vddd 0 tarcab_analog
XCload vout 0 cap_cmim w=57.7u l=57.7u

.option method=gear reltol=1e-4

* MEASURES
* taken from a transient after power-up, so no latch rests on a failed operating point
.control
set num_threads=1
save vdda#branch vout
tran 1n 6u uic
meas tran idda avg i(vdda) from=5u to=6u
let idd_ua = -idda * 1e6
print idd_ua
.endc
.end
