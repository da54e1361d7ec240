* Tarcab supply current while disabled

* EN LOW
* vddd present, bias_en and every other control low through 1 kOhm
Vdda_a vdda_a 0 pwl(0 0 1u {vdd})
Vddd_a vddd_a 0 pwl(0 0 1u {vddd})
Iref_a 0 iref_a pwl(0 0 1u 10u)
Rref_a iref_a 0 10meg
Vsrc_a vsrc_a 0 0.95
Rsrc_a vsrc_a vin_a 10k
Rsre_a vdda_a sre_en_a 1k
Rlow_a low_a 0 1k
Xoff vin_a vout_a iref_a sre_en_a low_a low_a low_a low_a low_a
+ low_a low_a low_a low_a low_a low_a ready_a cmp_a vdda_a vddd_a 0 tarcab_analog
XCload_a vout_a 0 cap_cmim w=57.7u l=57.7u

* VDDD ABSENT
* the logic supply never comes up, so every level shifter sees a 0 V input
Vdda_b vdda_b 0 pwl(0 0 1u {vdd})
Vddd_b vddd_b 0 0
Iref_b 0 iref_b pwl(0 0 1u 10u)
Rref_b iref_b 0 10meg
Vsrc_b vsrc_b 0 0.95
Rsrc_b vsrc_b vin_b 10k
Rsre_b vdda_b sre_en_b 1k
Rlow_b low_b 0 1k
Xnologic vin_b vout_b iref_b sre_en_b low_b low_b low_b low_b low_b
+ low_b low_b low_b low_b low_b low_b ready_b cmp_b vdda_b vddd_b 0 tarcab_analog
XCload_b vout_b 0 cap_cmim w=57.7u l=57.7u

.include $ROOT/spice/tarcab_analog.spice

.option method=gear reltol=1e-4

* MEASURES
* the bench current into iref is the bench's, so only the supply pins count
.control
set num_threads=1
save vdda_a#branch vddd_a#branch vdda_b#branch vddd_b#branch vout_a vout_b xoff.gp xoff.gn xnologic.gp xnologic.gn
tran 1n 4u uic
meas tran idda_a avg i(vdda_a) from=3u to=4u
meas tran iddd_a avg i(vddd_a) from=3u to=4u
meas tran idda_b avg i(vdda_b) from=3u to=4u
let idd_en_low_ua = -(idda_a + iddd_a) * 1e6
let idd_no_vddd_ua = -idda_b * 1e6
print idd_en_low_ua idd_no_vddd_ua
.endc
.end
