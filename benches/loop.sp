* Tarcab loop gain at unity gain into 5 pF

* PARAMETERS
.param vcm=0.95

* FORCE
.include $ROOT/benches/include/supplies.sp
.include $ROOT/benches/include/static_logic.sp
Vsrc vsrc 0 dc {vcm}
Rsrc vsrc vin 10k
Rsre vdda sre_en 1k

* DUT WITH THE LOOP PROBE
* the probed top is made by make from tarcab_analog, so its feedback wire can
* be opened to the injections while the 10 kOhm source stays on vin
.param cload=5p
.include $ROOT/build/spice/tarcab_analog_probe.spice
Xdut vin vout iref sre_en bias_en_d slicer_en_d compare_d class10_d class20_d
+ trim0_d trim1_d trim2_d trim3_d trim4_d trim5_d ready_d cmp_d vdda vddd 0 tarcab_analog_probe
XCload vout 0 cap_cmim w={57.7u*sqrt(cload/5p)} l={57.7u*sqrt(cload/5p)}

.include $ROOT/benches/include/nodeset.sp
* KLU from the shared hints alone: on Sparse 1.3 the probe's branch changed the
* Newton path, and the shared hints lost points at ff_cold; with the translinear
* loops hinted too, Sparse lost ss_hot, vcm 1.7 V, sample 2 and KLU lost tt,
* vcm 1.7 V, sample 5, both of which KLU reaches without those hints
.option method=gear reltol=1e-4 klu

* MEASURES
* return ratio at the probe by a voltage and then a current injection
.control
set num_threads=1
save vin vout xdut.vinn xdut.vfb v.xdut.vprobe#branch
alter @v.xdut.vprobe[acmag]=1
ac dec 50 1k 1g
alter @v.xdut.vprobe[acmag]=0
alter @i.xdut.iprobe[acmag]=1
ac dec 50 1k 1g
let vf_re = real(ac1.v(xdut.vinn))
let vf_im = imag(ac1.v(xdut.vinn))
let vr_re = real(ac1.v(xdut.vfb))
let vr_im = imag(ac1.v(xdut.vfb))
let ir_re = real(ac2.i(v.xdut.vprobe))
let ir_im = imag(ac2.i(v.xdut.vprobe))
set wr_singlescale
set wr_vecnames
wrdata loop.txt vf_re vf_im vr_re vr_im ir_re ir_im
.endc
.end
