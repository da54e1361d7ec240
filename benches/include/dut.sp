* DUT
* the kit's MIM stands for the ADC's sampling capacitor, 5 pF unless a row sets
* cload (0.2 pF is the wiring left between acquisitions)
.param cload=5p
.include $ROOT/spice/tarcab_analog.spice
Xdut vin vout iref sre_en bias_en_d slicer_en_d compare_d class10_d class20_d
+ trim0_d trim1_d trim2_d trim3_d trim4_d trim5_d ready_d cmp_d vdda vddd 0 tarcab_analog
XCload vout 0 cap_cmim w={57.7u*sqrt(cload/5p)} l={57.7u*sqrt(cload/5p)}
