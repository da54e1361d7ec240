.subckt tarcab_analog vin vout iref sre_en bias_en_d slicer_en_d compare_d class10_d class20_d
+ trim0_d trim1_d trim2_d trim3_d trim4_d trim5_d ready_d cmp_d vdda vddd vss

* LEVEL SHIFTERS
Xsh_bias bias_en_d bias_en bias_enb vdda vddd vss tarcab_shift
Xsh_slicer slicer_en_d slicer_en slicer_enb vdda vddd vss tarcab_shift
Xsh_compare compare_d compare compareb vdda vddd vss tarcab_shift
Xsh_class10 class10_d class10 class10b vdda vddd vss tarcab_shift
Xsh_class20 class20_d class20 class20b vdda vddd vss tarcab_shift
Xsh_trim0 trim0_d trim0 trimb0 vdda vddd vss tarcab_shift
Xsh_trim1 trim1_d trim1 trimb1 vdda vddd vss tarcab_shift
Xsh_trim2 trim2_d trim2 trimb2 vdda vddd vss tarcab_shift
Xsh_trim3 trim3_d trim3 trimb3 vdda vddd vss tarcab_shift
Xsh_trim4 trim4_d trim4 trimb4 vdda vddd vss tarcab_shift
Xsh_trim5 trim5_d trim5 trimb5 vdda vddd vss tarcab_shift

* BIAS
Xbias iref bias_en bias_enb vbp vbn vbcp vbcn vdac ready_d vdda vddd vss tarcab_bias

* AMPLIFIER
Xcore vin vinn fold_l fold_r sre_l sre_r sre_en vbp vdac
+ trim0 trim1 trim2 trim3 trim4 trim5 trimb0 trimb1 trimb2 trimb3 trimb4 trimb5 vdda vss tarcab_core
Xfold fold_l fold_r gp gn vbn vbcn vbcp vdda vss tarcab_fold
Xsre sre_l sre_r fold_l fold_r vbn class10 class10b class20 class20b vdda vss tarcab_sre
Xclassab gp gn vout cpi cpo cni cno vbp vbn bias_en bias_enb
+ class10 class10b class20 class20b sh sh_b vdda vss tarcab_classab

* CALIBRATION SWITCHES AND SLICER
Xswitch compare vin vinn vout gp gn cpi cpo cni cno sh sh_b vdda vss tarcab_switch
Xslicer vout vin slicer_en slicer_enb vbp cmp_d vdda vddd vss tarcab_slicer

* ESTIMATED WIRE LOADS
* about 0.2 fF/um of routing between blocks, lengths from the floorplan estimate
XWvinn vinn vss cparasitic c=20f
XWfold_l fold_l vss cparasitic c=15f
XWfold_r fold_r vss cparasitic c=15f
XWsre_l sre_l vss cparasitic c=10f
XWsre_r sre_r vss cparasitic c=10f
XWgp gp vss cparasitic c=20f
XWgn gn vss cparasitic c=20f
XWcpi cpi vss cparasitic c=10f
XWcpo cpo vss cparasitic c=10f
XWcni cni vss cparasitic c=10f
XWcno cno vss cparasitic c=10f
XWvout vout vss cparasitic c=40f
XWvbp vbp vss cparasitic c=30f
XWvbn vbn vss cparasitic c=30f
XWvbcp vbcp vss cparasitic c=20f
XWvbcn vbcn vss cparasitic c=20f
XWvdac vdac vss cparasitic c=20f
.ends tarcab_analog
