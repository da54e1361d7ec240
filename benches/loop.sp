* Tarcab loop gain at unity gain into 5 pF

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
* with the loop closed, vinn = T (vin - vinn), so T is read without breaking the loop
.control
set num_threads=1
save vin vout xdut.vinn
op
ac dec 50 1k 1g
let loop_gain = v(xdut.vinn) / (v(vin) - v(xdut.vinn))
let loop_db = db(loop_gain)
let loop_phase = 180 / pi * cph(loop_gain)
meas ac ugb_hz when loop_db=0 fall=1
meas ac phase_at_ugb find loop_phase when loop_db=0 fall=1
let ugb_mhz = ugb_hz / 1e6
let pm_deg = 180 + phase_at_ugb
print ugb_mhz pm_deg
set wr_singlescale
set wr_vecnames
wrdata loop.txt loop_db loop_phase
.endc
.end
