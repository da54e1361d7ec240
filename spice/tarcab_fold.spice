.subckt tarcab_fold fold_l fold_r gp gn vbn vbcn vbcp vdda vss

* FOLD SINKS
* 35 uA each: 15 uA of the input pair plus 20 uA for the cascode branch
XMkl fold_l vbn vss vss sg13_hv_nmos w=120u l=4u ng=6 as=28.8p ad=22.8p ps=163u pd=122u  ; 480 um2 against offset, W set for 35 uA from the 2 um vbn diode
XMkr fold_r vbn vss vss sg13_hv_nmos w=120u l=4u ng=6 as=28.8p ad=22.8p ps=163u pd=122u

* NMOS CASCODES
XMcl pm vbcn fold_l vss sg13_hv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u  ; 1 uA/um, low Vgs keeps gn headroom
XMcr gn vbcn fold_r vss sg13_hv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u

* PMOS MIRROR
* low-voltage cascode mirror, gates on the cascode drain pm
XMtl top_l pm vdda vdda sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u  ; small gate area puts the mirror pole near 5 x UGB
XMtr top_r pm vdda vdda sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u
XMpl pm vbcp top_l vdda sg13_hv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u
XMpr gp vbcp top_r vdda sg13_hv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u
.ends tarcab_fold
