* Tarcab input-referred and output noise

* PARAMETERS
.param vcm=0.95

* FORCE
.include $ROOT/benches/include/supplies.sp
.include $ROOT/benches/include/static_logic.sp
Vsrc vsrc 0 dc {vcm} ac 1
* the source resistor is made noiseless, so the figure is the buffer's own
Rsrc vsrc vin 10k noisy=0
Rsre vdda sre_en 1k

.include $ROOT/benches/include/dut.sp

.include $ROOT/benches/include/nodeset.sp
.option method=gear reltol=1e-4

* MEASURES
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
print v(vout) v(vin) > noise_op.txt

* INPUT-REFERRED, 1 HZ TO 10 MHZ
noise v(vout) vsrc dec 20 1 10meg
setplot noise2
print inoise_total onoise_total > noise_input.txt
setplot noise1
wrdata noise_spectrum.txt inoise_spectrum onoise_spectrum

* OUTPUT, 1 HZ TO 1 GHZ
noise v(vout) vsrc dec 20 1 1g 1
setplot noise4
print all > noise_output.txt
.endc
.end
