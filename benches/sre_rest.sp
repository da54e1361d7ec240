* Tarcab SRE rectifier current with the input at rest

* PARAMETERS
.param vcm=0.95

* FORCE
.include $ROOT/benches/include/supplies.sp
.include $ROOT/benches/include/static_logic.sp
Vsrc vsrc 0 {vcm}
Rsrc vsrc vin 10k
Rsre vdda sre_en 1k

.include $ROOT/benches/include/dut.sp

.include $ROOT/benches/include/nodeset.sp
* KLU reaches the operating points of two mismatch samples (ss_hot, vcm 1.7 V,
* sample 2; ff_cold, vcm 0.2 V, sample 3) whose first Newton iteration Sparse 1.3
* loses, with the same currents elsewhere to eight digits
.option method=gear reltol=1e-4 klu

* MEASURES
* channel current of each rectifier diode and of each mirror that it drives into a fold node
.control
set num_threads=1
op
let diode_l = abs(@n.xdut.xsre.xmdl.nsg13_hv_nmos[ids])
let diode_r = abs(@n.xdut.xsre.xmdr.nsg13_hv_nmos[ids])
let mirror_l = abs(@n.xdut.xsre.xmml.nsg13_hv_nmos[ids])
let mirror_r = abs(@n.xdut.xsre.xmmr.nsg13_hv_nmos[ids])
let drain_r = abs(@n.xdut.xsre.xmur.nsg13_hv_nmos[ids])
let diode_na = 1e9 * (diode_l + diode_r + abs(diode_l - diode_r)) / 2
let mirror_lr = (mirror_l + mirror_r + abs(mirror_l - mirror_r)) / 2
let mirror_na = 1e9 * (mirror_lr + drain_r + abs(mirror_lr - drain_r)) / 2
print diode_na mirror_na
.endc
.end
