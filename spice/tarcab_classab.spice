.subckt tarcab_classab gp gn vout cpi cpo cni cno vbp vbn bias_en bias_enb
+ class10 class10b class20 class20b sh sh_b vdda vss

* OUTPUT PAIR
* 150 uA by the loop ratio (214 uA simulated at tt); gm near 4 mS keeps the second
* pole well above the UGB into 5 pF
XMop vout gp vdda vdda sg13_hv_pmos w=150u l=0.5u ng=10 as=33p ad=28.5p ps=184u pd=154u
XMon vout gn vss vss sg13_hv_nmos w=90u l=0.6u ng=10 as=19.8p ad=17.1p ps=112u pd=93.8u  ; moderate inversion, saturated at vout 0.2 V

* SWITCHED OUTPUT FINGERS
* Group A (class10) and group B (class20) run at the pair's own current density,
* since the translinear loops set the same gate voltage, so gm grows with the
* current. Narrowing the loop diodes instead gave gm only as about I^0.6.
* A finger that is out has its gate held at its own rail and carries nothing.
XMopa vout gpa vdda vdda sg13_hv_pmos w=45u l=0.5u ng=3 as=10.8p ad=10.8p ps=62.9u pd=62.9u     ; 3 of XMop's 15 um fingers, 1.3 x in the 10 pF class
XMona vout gna vss vss sg13_hv_nmos w=27u l=0.6u ng=3 as=6.48p ad=6.48p ps=38.9u pd=38.9u
XMopb vout gpb vdda vdda sg13_hv_pmos w=60u l=0.5u ng=4 as=15.9p ad=11.4p ps=93.2u pd=61.5u     ; 4 more, 1.7 x in the 20 pF class
XMonb vout gnb vss vss sg13_hv_nmos w=36u l=0.6u ng=4 as=9.54p ad=6.84p ps=57.2u pd=37.5u

* FINGER GATE SWITCHES
XMgpan gp class10 gpa vss sg13_hv_nmos w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMgpap gp class10b gpa vdda sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMgpaoff gpa class10 vdda vdda sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMgnan gn class10 gna vss sg13_hv_nmos w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMgnap gn class10b gna vdda sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMgnaoff gna class10b vss vss sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMgpbn gp class20 gpb vss sg13_hv_nmos w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMgpbp gp class20b gpb vdda sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMgpboff gpb class20 vdda vdda sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMgnbn gn class20 gnb vss sg13_hv_nmos w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMgnbp gn class20b gnb vdda sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMgnboff gnb class20b vss vss sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* FLOATING CLASS-AB CONTROL
XMfp gn vbp_ab gp vdda sg13_hv_pmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.7u pd=10.7u
XMfn gp vbn_ab gn vss sg13_hv_nmos w=4u l=0.6u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* PMOS TRANSLINEAR LOOP
* Vsg(Mop) + Vsg(Mfp) = Vsg(Mdp1) + Vsg(Mdp2), Mdp1 is Mop / 15
XMdp1 loop_p loop_p vdda vdda sg13_hv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.7u pd=20.7u
XMdp2 vbp_ab vbp_ab loop_p vdda sg13_hv_pmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.7u pd=10.7u
XMsp sp vbn vss vss sg13_hv_nmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u  ; 10 uA
XMensp vbp_ab release sp vss sg13_hv_nmos w=4u l=0.6u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; open while disabled, as vbn stays biased

* NMOS TRANSLINEAR LOOP
XMsn vbn_ab vbp vdda vdda sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u  ; 10 uA
XMdn2 vbn_ab vbn_ab loop_n vss sg13_hv_nmos w=4u l=0.6u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMdn1 loop_n loop_n vss vss sg13_hv_nmos w=6u l=0.6u as=2.04p ad=2.04p ps=12.7u pd=12.7u

* POWER-DOWN
* the floating control has no current with the bias off, so both output gates
* would float into conduction; these hold the output pair off
XMgpoff gp park_p vdda vdda sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMgnoff gn bias_enb vss vss sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* Their channel charge left gp above vdda and gn below ground for the 100 ns
* until the bias starts. A dummy on each takes back twice that on the edge before
* the switch opens, so gp first moves down and gn up. bias_enb follows bias_en,
* so the vdda-side switches are driven from bias_enb through their own inverter.
XMpkn park_p bias_enb vss vss sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpkp park_p bias_enb vdda vdda sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* the falling bias_enb coupled park_p 80 mV below ground through the inverter,
* and the rising bias_en takes it back through this dummy
XMpkdm park_p bias_en park_p vss sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMgpdm gp bias_enb gp vdda sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMgndm gn bias_en gn vss sg13_hv_nmos w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* the loop diodes still hold the floating pair's gates two thresholds off the
* rails, which would pass about 15 uA from gp to gn through both switches above.
* These two let go only once vbp is up.
XMabpoff vbp_ab release vdda vdda sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMabnoff vbn_ab hold vss vss sg13_hv_nmos w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* LOOP RELEASE
* Released on the bias_en edge, vbp_ab and vbn_ab floated until vbp and vbn
* started and were coupled 0.24 V past the rails. A tenth of the vbp diode's
* current against a twentieth of the iref diode's trips once vbp is within
* about 40 mV of its final value.
XMupp vbp_up vbp vdda vdda sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 1 uA
XMupn vbp_up vbn vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; 0.5 uA
* XMupoff holds vbp_up with iref missing. Its channel charge took the weak node
* below ground at bias enable, and the dummy takes it back.
XMupoff vbp_up bias_enb vss vss sg13_hv_nmos w=0.3u l=0.6u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMupdm vbp_up bias_en vbp_up vss sg13_hv_nmos w=0.6u l=0.6u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMhn hold vbp_up vss vss sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMhp hold vbp_up vdda vdda sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMrn release hold vss vss sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMrp release hold vdda vdda sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* MILLER CAPACITORS
* 0.55 pF each, 1.1 pF in all; the plates reach gp, gn and vout through tarcab_switch
* The resistors add to the plate gates' 2 kOhm and put the Miller zero in the
* left half plane near 80 MHz (estimate, tt), which adds phase at the crossover
* that the 10 kOhm source would otherwise take through the input pair's tail.
* The capacitance sets the slew rate with the SRE current, 41 V/us at ss_cold.
XRzp cpi cpz vss rppd w=1u l=7.4u  ; about 2 kOhm, ahead of every Miller capacitor of its side
XRzn cni cnz vss rppd w=1u l=7.4u
XCp cpz cpo cap_cmim w=19.15u l=19.15u
XCn cnz cno cap_cmim w=19.15u l=19.15u

* SWITCHED MILLER CAPACITORS
* 0.1 pF (group A) and 0.08 pF (group B) a side, so Cc is 1.3 pF in the 10 pF
* class and 1.46 pF in the 20 pF class.
* Each reaches the main plates through its own class gates, so it floats with
* the main capacitors in COMPARE, and its own discharge gate closes with the
* input short. Out of its class both plates are held on vss, because a floating
* capacitor kept its charge and kicked gp above vdda on reconnection.
XCpa xpa ypa cap_cmim w=8.2u l=8.2u
XCna xna yna cap_cmim w=8.2u l=8.2u
XCpb xpb ypb cap_cmim w=7.3u l=7.3u
XCnb xnb ynb cap_cmim w=7.3u l=7.3u

* PLATE, DISCHARGE AND PARKING GATES, GROUP A
XMipan cpz class10 xpa vss sg13_hv_nmos w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMipap cpz class10b xpa vdda sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMopan cpo class10 ypa vss sg13_hv_nmos w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMopap cpo class10b ypa vdda sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMdpan xpa sh ypa vss sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdpap xpa sh_b ypa vdda sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMxpaoff xpa class10b vss vss sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMypaoff ypa class10b vss vss sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMinan cnz class10 xna vss sg13_hv_nmos w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMinap cnz class10b xna vdda sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMonan cno class10 yna vss sg13_hv_nmos w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMonap cno class10b yna vdda sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMdnan xna sh yna vss sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdnap xna sh_b yna vdda sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMxnaoff xna class10b vss vss sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMynaoff yna class10b vss vss sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* PLATE, DISCHARGE AND PARKING GATES, GROUP B
XMipbn cpz class20 xpb vss sg13_hv_nmos w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMipbp cpz class20b xpb vdda sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMopbn cpo class20 ypb vss sg13_hv_nmos w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMopbp cpo class20b ypb vdda sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMdpbn xpb sh ypb vss sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdpbp xpb sh_b ypb vdda sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMxpboff xpb class20b vss vss sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMypboff ypb class20b vss vss sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMinbn cnz class20 xnb vss sg13_hv_nmos w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMinbp cnz class20b xnb vdda sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMonbn cno class20 ynb vss sg13_hv_nmos w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMonbp cno class20b ynb vdda sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMdnbn xnb sh ynb vss sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdnbp xnb sh_b ynb vdda sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMxnboff xnb class20b vss vss sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMynboff ynb class20b vss vss sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends tarcab_classab
