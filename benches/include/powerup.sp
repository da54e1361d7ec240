* SUPPLIES, RAMPED
* the transient starts from zero with uic and the supplies rise in 1 us, so no
* operating point is needed and no latch starts metastable
Vdda vdda 0 pwl(0 0 1u {vdd})
Vddd vddd 0 pwl(0 0 1u {vddd})

* BENCH CURRENT
Iref 0 iref pwl(0 0 1u 10u)
Rref iref 0 10meg
