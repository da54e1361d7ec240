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
.ends tarcab_sre
