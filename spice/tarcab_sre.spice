.subckt tarcab_sre sre_l sre_r fold_l fold_r vbn class10 class10b class20 class20b vdda vss

* DEAD-ZONE RECTIFIERS
* the rising sink takes 12 uA, so its diode passes only SRE drain current above I_1/2 + 2 uA
* the falling sink takes 14.5 uA, so the falling SRE lets go while vout is further from its
* target. At 12 uA it still drove the gates as vout arrived, and the falling step ran 140 to
* 180 mV past. The rising sink stays at 12 uA because that slew has little margin over 40 V/us.
* each sink also pulls its mirror gate down once the step ends, so no mirror decays as 1/t
XMzl sre_l vbn vss vss sg13_hv_nmos w=24u l=2u ng=2 as=8.16p ad=4.56p ps=49.4u pd=24.8u
XMzr sre_r vbn vss vss sg13_hv_nmos w=29u l=2u ng=2 as=9.86p ad=5.51p ps=59.4u pd=29.8u
XMdl sre_l sre_l vss vss sg13_hv_nmos w=2.4u l=0.6u as=0.816p ad=0.816p ps=5.48u pd=5.48u
XMdr sre_r sre_r vss vss sg13_hv_nmos w=2.4u l=0.6u as=0.816p ad=0.816p ps=5.48u pd=5.48u

* M = 7 MIRRORS
* crossed: a rising step turns on sre_l and sinks from fold_r, which pulls the output gates down
* seven times the diode lifts the rising slew past 40 V/us at ss_cold, where five gave 37.5 V/us
XMml fold_r sre_l vss vss sg13_hv_nmos w=16.8u l=0.6u ng=4 as=3.70p ad=3.70p ps=23.0u pd=23.0u
XMmr fold_l sre_r vss vss sg13_hv_nmos w=16.8u l=0.6u ng=4 as=3.70p ad=3.70p ps=23.0u pd=23.0u

* FOLD_R DRAIN
* a falling step empties the input tail into fold_r, which rises to about 1.3 V and cuts off
* the gn cascode, and the fold sink's 5 uA to spare took about 35 ns to bring it back. One
* diode's copy of the falling SRE current drains fold_r, so the cascode conducts again before
* the SRE lets go. Two copies pulled the tail down faster and kicked vin harder.
XMur fold_r sre_r vss vss sg13_hv_nmos w=2.4u l=0.6u as=0.816p ad=0.816p ps=5.48u pd=5.48u

* SWITCHED MIRROR LEGS
* class10 adds two legs a side (M = 9) and class20 three more (M = 12), so the
* slew rate holds on the larger Miller capacitors. Each group's gates reach the
* diode through a transmission gate, and a group that is out has its gates on vss.
XMmla fold_r gla vss vss sg13_hv_nmos w=4.8u l=0.6u ng=2 as=1.06p ad=0.91p ps=8.6u pd=5.6u
XMmra fold_l gra vss vss sg13_hv_nmos w=4.8u l=0.6u ng=2 as=1.06p ad=0.91p ps=8.6u pd=5.6u
XMmlb fold_r glb vss vss sg13_hv_nmos w=7.2u l=0.6u ng=3 as=1.73p ad=1.73p ps=11.2u pd=11.2u
XMmrb fold_l grb vss vss sg13_hv_nmos w=7.2u l=0.6u ng=3 as=1.73p ad=1.73p ps=11.2u pd=11.2u

* LEG GATE SWITCHES
XMglan sre_l class10 gla vss sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMglap sre_l class10b gla vdda sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMglaoff gla class10b vss vss sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMgran sre_r class10 gra vss sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMgrap sre_r class10b gra vdda sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMgraoff gra class10b vss vss sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMglbn sre_l class20 glb vss sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMglbp sre_l class20b glb vdda sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMglboff glb class20b vss vss sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMgrbn sre_r class20 grb vss sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMgrbp sre_r class20b grb vdda sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMgrboff grb class20b vss vss sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* SWITCHED FOLD DRAINS
* one diode's copy per seven legs on each side, switched with the legs. The
* fold_l drain ends the rising edge's cascode cut-off as XMur does the falling one.
XMura fold_r gra vss vss sg13_hv_nmos w=0.7u l=0.6u as=0.24p ad=0.24p ps=2.08u pd=2.08u
XMurb fold_r grb vss vss sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMula fold_l gla vss vss sg13_hv_nmos w=3.1u l=0.6u as=1.05p ad=1.05p ps=6.88u pd=6.88u
XMulb fold_l glb vss vss sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* SWITCHED SINKS
* the larger classes' legs load the diode nodes with more gate, and the falling
* SRE still drove the gates as vout arrived (150 mV under at 20 pF, ff_cold).
* A class's own sink raises the dead zone and pulls the gates off sooner.
XMzrs sre_r class20 zrb vss sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMzrb zrb vbn vss vss sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; 2 uA
XMzls sre_l class20 zlb vss sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMzlb zlb vbn vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 1 uA
.ends tarcab_sre
