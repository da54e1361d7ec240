* Tarcab 1.5 V step into 5 pF

* PARAMETERS
.param sre=1

.include $ROOT/benches/include/step_body.sp
.end
