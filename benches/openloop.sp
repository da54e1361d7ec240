* Tarcab open-loop gain at unity-gain feedback

* PARAMETERS
.param vcm=0.95

* FORCE
.include $ROOT/benches/include/supplies.sp
.include $ROOT/benches/include/static_logic.sp
Vsrc vsrc 0 dc {vcm} ac 1
Rsrc vsrc vin 10k
Rsre vdda sre_en 1k

.include $ROOT/benches/include/dut.sp

.include $ROOT/benches/include/nodeset.sp
.option method=gear reltol=1e-4

* MEASURES
* the loop stays closed through the feedback gate, so the gain is vout over vin - vinn
.control
set num_threads=1
save vin vout xdut.vinn
op
ac dec 10 0.1 10
let err = v(vin) - v(xdut.vinn)
let gain = mag(v(vout)) / mag(err)
let gain_db = db(gain)
meas ac dc_gain_db find gain_db at=1
.endc
.end
