* Tarcab 1.5 V step into 5 pF with the SRE pair off

* PARAMETERS
.param sre=0

.include $ROOT/benches/include/step_body.sp
.end
