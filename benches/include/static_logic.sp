* STATIC LOGIC
* enabled, slicer off, TRACK, reset code 100000, each level through 1 kOhm
Rbias_en vddd bias_en_d 1k
Rslicer_en slicer_en_d 0 1k
Rcompare compare_d 0 1k
Rtrim0 trim0_d 0 1k
Rtrim1 trim1_d 0 1k
Rtrim2 trim2_d 0 1k
Rtrim3 trim3_d 0 1k
Rtrim4 trim4_d 0 1k
Rtrim5 vddd trim5_d 1k
XCready ready_d 0 cparasitic c=5f
XCcmp cmp_d 0 cparasitic c=5f
