* STATIC LOGIC
* enabled, slicer off, TRACK, reset code 100000, each level through 1 kOhm
Rbias_en vddd bias_en_d 1k
Rslicer_en slicer_en_d 0 1k
Rcompare compare_d 0 1k
* load class as the FSM decodes it: 0 is 5 pF, 1 and 3 are 10 pF, 2 is 20 pF
.param load=0
Vclass10 class10_s 0 {load > 0 ? vddd : 0}
Rclass10 class10_s class10_d 1k
Vclass20 class20_s 0 {load == 2 ? vddd : 0}
Rclass20 class20_s class20_d 1k
Rtrim0 trim0_d 0 1k
Rtrim1 trim1_d 0 1k
Rtrim2 trim2_d 0 1k
Rtrim3 trim3_d 0 1k
Rtrim4 trim4_d 0 1k
Rtrim5 vddd trim5_d 1k
XCready ready_d 0 cparasitic c=5f
XCcmp cmp_d 0 cparasitic c=5f
