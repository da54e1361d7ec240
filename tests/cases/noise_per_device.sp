Common-source stage, per-device noise against ngspice's total

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt

Vdd vdd 0 3.3
Vin in 0 dc 0.8 ac 1
Rload vdd out 20k
XM out in 0 0 sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.7u pd=20.7u

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
set num_threads=1
op
noise v(out) vin dec 10 1 1g 1
setplot noise2
print all > noise_output.txt
.endc
.end
