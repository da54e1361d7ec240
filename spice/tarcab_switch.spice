.subckt tarcab_switch c vin vinn vout gp gn cpi cpo cni cno sh sh_b vdda vss

* INTERLOCK DELAYS
* Three RC stages order the gates inside the vdda domain, about 3.5 ns a stage
* entering COMPARE and 5.5 ns leaving it (tt). Each rated-length inverter drives
* a MIM through a kit resistor, so no switching channel lands its charge on a
* weakly held node. Long-channel inverters here kicked cd1_n to 4.15 V at every
* entry (ff_cold).
XMa1n cd1_d c vss vss sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMa1p cd1_d c vdda vdda sg13_hv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u       ; weak, so cd1_n rises more slowly than it falls and exits stay the slower edges
XCa0 cd1_d vss cap_cmim w=4u l=4u                                                              ; holds the inverter's own edge kick
XRa1 cd1_d cd1_n vss rhigh w=0.5u l=10u                                                        ; about 30 kOhm, so cd1_n crosses mid-rail 2.9 ns after c rises (tt)
XCa1 cd1_n vss cap_cmim w=8u l=8u
XMa2n cd1 cd1_n vss vss sg13_hv_nmos w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u           ; holds cd1 low against the NOR gates' coupling
XMa2p cd1 cd1_n vdda vdda sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMb1n cd2_d cd1 vss vss sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMb1p cd2_d cd1 vdda vdda sg13_hv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCb0 cd2_d vss cap_cmim w=4u l=4u
XRb1 cd2_d cd2_n vss rhigh w=0.5u l=10u
XCb1 cd2_n vss cap_cmim w=8u l=8u
XMb2n cd2 cd2_n vss vss sg13_hv_nmos w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMb2p cd2 cd2_n vdda vdda sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMc1n cd3_d cd2 vss vss sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMc1p cd3_d cd2 vdda vdda sg13_hv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCc0 cd3_d vss cap_cmim w=4u l=4u
XRc1 cd3_d cd3_n vss rhigh w=0.5u l=10u
XCc1 cd3_n vss cap_cmim w=8u l=8u
XCc2 cd3 vss cap_cmim w=5u l=5u                                                                ; fb_close's fall at entry kicked cd3 0.07 V below ground (ff_cold)
XMc2n cd3 cd3_n vss vss sg13_hv_nmos w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMc2p cd3 cd3_n vdda vdda sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* SHORT = c AND cd2
* closes last on entry and opens first on exit
XMs1n sh_b c sh_x vss sg13_hv_nmos w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs2n sh_x cd2 vss vss sg13_hv_nmos w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* sh_x floats once cd2 falls at exit. The dummy is driven from mi, which rises
* with cd2's fall, and takes back the charge XMs2n leaves on sh_x (0.26 V below
* ground without it, ff_cold).
XMs2dn sh_x mi sh_x vss sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs1p sh_b c vdda vdda sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs2p sh_b cd2 vdda vdda sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs3n sh sh_b vss vss sg13_hv_nmos w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs3p sh sh_b vdda vdda sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* FEEDBACK = NOR(c, cd3)
* opens first and fast on entry, closes last and slowly on exit. vout is at a
* rail after COMPARE, and a fast close stepped vinn by up to 3 V, which the
* input pair's tail coupled into vin (1.7 V above its source behind 10 kOhm).
* Weak pull-ups ramp fb over about 50 ns, so the switch closes as a follower
* and the tail current absorbs the coupled charge.
* fb is released by cd3, one stage after the Miller plates reconnect, so vout
* has left the rail before fb is released.
XMf1n fb_close c vss vss sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMf2n fb_close cd3 vss vss sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMf1p fb_cx c vdda vdda sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf2p fb_close cd3 fb_cx vdda sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf4n fb_open fb_close vss vss sg13_hv_nmos w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf4p fb_open fb_close vdda vdda sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u       ; holds fb_open against XMhdn's kick as hold_b rises
* The long pull-up has its gate on vss and sits on the vdda side of two small
* switches. XMf8p keeps fb_y tied to fb until fb has fallen on entry, so
* XMf7p's channel charge goes into fb, which XMf7n is pulling down, and fb_y
* stays within the supply. Two long pull-ups in series kicked the node between
* them to 3.77 V (ff_cold) when fb_y fell at each exit.
XMf5p fb_y vss vdda vdda sg13_hv_pmos w=0.9u l=10u as=0.306p ad=0.306p ps=2.48u pd=2.48u       ; about 5 uA into 100 fF, fb at mid-rail about 15 ns after fb_open falls (tt)
XMf7p fb fb_open fb_y vdda sg13_hv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMf8p fb fb_b fb_y vdda sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMf7n fb fb_open vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u          ; fb falls in about 3 ns, so its edge kicks fb_b less far below ground

* TRACK HOLD
* fb held only by XMf5p floated 0.09 V above vdda as vinn slewed under XMfbn on
* the rising step (ff_cold). hold_b is fb inverted at a high threshold, so
* XMf9p joins in only near the end of the exit ramp and leaves the 50 ns close
* as it was. XMf10p opens the path on fb_open before XMf7n pulls fb down. It
* sits on the vdda side, so its edge lands on fb_h while XMf9p still ties fb_h
* to fb, and fb_h is left inside the rails in COMPARE.
XMf10p fb_h fb_open vdda vdda sg13_hv_pmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMf9p fb hold_b fb_h vdda sg13_hv_pmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMf10dp fb_h fb_close fb_h vdda sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u     ; takes back fb_open's kick into fb_h
XMhn hold_b fb vss vss sg13_hv_nmos w=0.3u l=8u as=0.102p ad=0.102p ps=1.28u pd=1.28u          ; weak against XMhp, so hold_b falls only with fb above about 2.5 V
XChold_b hold_b vss cap_cmim w=6u l=6u
* XMf9p's channel follows fb down at entry before hold_b rises, and took hold_b
* 0.5 V below ground (ff_cold). The MIM and a dummy driven from fb_open, which
* rises just ahead of fb's fall, take that charge back.
XMhdn hold_b fb_open hold_b vss sg13_hv_nmos w=1.2u l=0.6u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMhp hold_b fb vdda vdda sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* COMPARE HOLD
* With vout on the rail, XMfbn has exactly the supply from vout to fb, so fb must
* not go below ground when the input short opens at exit (it dipped 7.6 mV with
* XMf7n alone). cd3 adds a wide pull-down only after the entry edge and drops it
* just before fb_open falls, and the dummy from fb_close takes back its charge.
XMf11n fb cd3 vss vss sg13_hv_nmos w=6u l=0.6u as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMf11dn fb fb_close fb vss sg13_hv_nmos w=3u l=0.6u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* DUMMIES ON FB
* Both are driven from fb_close, one inverter ahead of fb_open. On exit the NMOS
* forms its channel as XMf7n releases fb, and takes back the charge that took fb
* to -0.15 V (ff_cold). On entry the PMOS forms its channel while fb is still
* high, and takes back what fb_open's rise couples into fb and fb_y.
XMf7dn fb fb_close fb vss sg13_hv_nmos w=0.8u l=2u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMf7dp fb fb_close fb vdda sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMf3n fb_b fb vss vss sg13_hv_nmos w=0.3u l=5u as=0.102p ad=0.102p ps=1.28u pd=1.28u        ; slow fall of fb_b, the PMOS half closes last. Narrow and short for its strength, so fb's fall at entry couples little into fb_b
XMf3p fb_b fb vdda vdda sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* the weak drivers leave fb and fb_b soft, and the Miller plates' reconnection
* and fb's own fast fall kicked them 0.2 to 0.45 V below ground
XCfb fb vss cap_cmim w=5u l=5u
XCfb_b fb_b vss cap_cmim w=5u l=5u

* MILLER = NOR(cd1, cd2)
XMm1p mi_x cd1 vdda vdda sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMm2p mi cd2 mi_x vdda sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMm1n mi cd1 vss vss sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMm2n mi cd2 vss vss sg13_hv_nmos w=3u l=0.6u as=1.02p ad=1.02p ps=6.68u pd=6.68u         ; holds mi alone while cd1 falls at exit, against XMm1n's released charge
XMm3n mi_b mi vss vss sg13_hv_nmos w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMm3p mi_b mi vdda vdda sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* The MIMs slow mi and mi_b to about 2 ns, so the plates reconnect and vout
* leaves its rail while the gates are still moving. With fast edges the
* plate switches' channels pushed mi 0.14 V above vdda and mi_b 0.15 V below
* ground (ff_cold).
XCmi mi vss cap_cmim w=10u l=10u
XCmi_b mi_b vss cap_cmim w=10u l=10u

* FEEDBACK GATE AND DUMMY
* the dummy is half size with both ends on vinn, so it takes back the charge the gate leaves there
XMfbn vout fb vinn vss sg13_hv_nmos w=4u l=0.6u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMfbp vout fb_b vinn vdda sg13_hv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMdmn vinn fb_b vinn vss sg13_hv_nmos w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMdmp vinn fb vinn vdda sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* INPUT SHORT
XMshn vin sh vinn vss sg13_hv_nmos w=4u l=0.6u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMshp vin sh_b vinn vdda sg13_hv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.7u pd=16.7u
* the NMOS dummy takes back XMshn's charge as the short opens, which pulled vinn
* down 0.16 V and fb below ground through XMfbn and XMdmp
XMshdn vinn sh_b vinn vss sg13_hv_nmos w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* MILLER PLATE GATES
* about 1 kOhm each, in series with the capacitor like a nulling resistor
XMgpn gp mi cpi vss sg13_hv_nmos w=6u l=0.6u as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMgpp gp mi_b cpi vdda sg13_hv_pmos w=12u l=0.5u as=4.08p ad=4.08p ps=24.7u pd=24.7u
XMopn vout mi cpo vss sg13_hv_nmos w=6u l=0.6u as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMopp vout mi_b cpo vdda sg13_hv_pmos w=12u l=0.5u as=4.08p ad=4.08p ps=24.7u pd=24.7u
XMgnn gn mi cni vss sg13_hv_nmos w=6u l=0.6u as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMgnp gn mi_b cni vdda sg13_hv_pmos w=12u l=0.5u as=4.08p ad=4.08p ps=24.7u pd=24.7u
XMonn vout mi cno vss sg13_hv_nmos w=6u l=0.6u as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMonp vout mi_b cno vdda sg13_hv_pmos w=12u l=0.5u as=4.08p ad=4.08p ps=24.7u pd=24.7u

* MILLER DISCHARGE
* empties each floating capacitor in COMPARE, so its plates come back inside the rails
XMcpn cpi sh cpo vss sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMcpp cpi sh_b cpo vdda sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMcnn cni sh cno vss sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMcnp cni sh_b cno vdda sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends tarcab_switch
