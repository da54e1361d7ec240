* SUPPLIES
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* BENCH CURRENT
* 10 uA into the pin from a source with 10 MOhm of output resistance
Iref 0 iref 10u
Rref iref 0 10meg
