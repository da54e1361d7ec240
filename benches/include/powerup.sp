* SUPPLIES, RAMPED
* the transient starts from zero with uic and the supplies rise in 1 us, so no
* operating point is needed and no latch starts metastable. The delays move one
* ramp later for the power-up orders of the system bench.
.param vdda_at=0 vddd_at=0 iref_at=0
Vdda vdda 0 pwl(0 0 {vdda_at+1p} 0 {vdda_at+1u} {vdd})
Vddd vddd 0 pwl(0 0 {vddd_at+1p} 0 {vddd_at+1u} {vddd})

* BENCH CURRENT
Iref 0 iref pwl(0 0 {iref_at+1p} 0 {iref_at+1u} 10u)
Rref iref 0 10meg
