.subckt tarcab_core vin vinn fold_l fold_r sre_l sre_r sre_en vbp vdac
+ trim0 trim1 trim2 trim3 trim4 trim5 trimb0 trimb1 trimb2 trimb3 trimb4 trimb5 vdda vss

* INPUT PAIR
* vin on the fold_r side makes the buffer non-inverting from vin
XMtail tail vbp vdda vdda sg13_hv_pmos w=60u l=2u ng=6 as=14.4p ad=11.4p ps=82.9u pd=62.3u  ; 30 uA at the bias density
* Each gate's capacitance to the tail couples the tail into vin behind the
* 10 kOhm source, a second path around the loop that takes phase margin in
* proportion to the gate area, so the area is kept small at a W/L of 40.
XM1l fold_l vinn tail tail sg13_hv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u  ; 40 um2 each, gm/ID near 10.5
XM1r fold_r vin tail tail sg13_hv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u

* SRE PAIR
XMsen sre_enb sre_en vss vss sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsep sre_enb sre_en vdda vdda sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMsw sre_src sre_enb vdda vdda sg13_hv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.7u pd=20.7u  ; off for the nosre bench
XMstail sre_tail vbp sre_src sre_src sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u  ; I_1 = 20 uA
* a low W/L widens the steering range, so the rectifiers cut the SRE off while
* vout is still about 0.2 V from vin and its mirrors' turn-off delay ends before the target
XMsl sre_l vinn sre_tail sre_tail sg13_hv_pmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  ; strong inversion
XMsr sre_r vin sre_tail sre_tail sg13_hv_pmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* TRIM DAC
* unit 25 nA, one finger of the 64-finger bias diode; a set bit steers into fold_l and raises vout - vin
XMu0 dac0 vdac vdda vdda sg13_hv_pmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMu1 dac1 vdac vdda vdda sg13_hv_pmos w=1u l=8u ng=2 as=0.34p ad=0.19p ps=3.36u pd=1.76u
XMu2 dac2 vdac vdda vdda sg13_hv_pmos w=2u l=8u ng=4 as=0.53p ad=0.38p ps=5.12u pd=3.52u
XMu3 dac3 vdac vdda vdda sg13_hv_pmos w=4u l=8u ng=8 as=0.91p ad=0.76p ps=8.64u pd=7.04u
XMu4 dac4 vdac vdda vdda sg13_hv_pmos w=8u l=8u ng=16 as=1.67p ad=1.52p ps=15.7u pd=14.1u
XMu5 dac5 vdac vdda vdda sg13_hv_pmos w=16u l=8u ng=32 as=3.19p ad=3.04p ps=29.8u pd=28.2u

XMl0 fold_l trimb0 dac0 vdda sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMr0 fold_r trim0 dac0 vdda sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMl1 fold_l trimb1 dac1 vdda sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMr1 fold_r trim1 dac1 vdda sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMl2 fold_l trimb2 dac2 vdda sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMr2 fold_r trim2 dac2 vdda sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMl3 fold_l trimb3 dac3 vdda sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMr3 fold_r trim3 dac3 vdda sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMl4 fold_l trimb4 dac4 vdda sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMr4 fold_r trim4 dac4 vdda sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMl5 fold_l trimb5 dac5 vdda sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMr5 fold_r trim5 dac5 vdda sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends tarcab_core
