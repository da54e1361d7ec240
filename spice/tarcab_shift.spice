.subckt tarcab_shift in out outb vdda vddd vss

* INPUT INVERTER ON VDDD
XMinvn inb in vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; loaded by one 4u HV gate
XMinvp inb in vddd vddd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; twice the NMOS for a centred trip point

* PULL-DOWNS
XMdowna a in vss vss sg13_hv_nmos w=4u l=0.6u as=1.36p ad=1.36p ps=8.68u pd=8.68u        ; about 90 uA at 1.08 V of gate drive (ss, 0 C), five times the a pull-up at 3.6 V
XMdownb b inb vss vss sg13_hv_nmos w=4u l=0.6u as=1.36p ad=1.36p ps=8.68u pd=8.68u       ; same as the a side

* LATCH PULL-UPS
XMupa a b vdda vdda sg13_hv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u        ; 12 to 19 uA at ss, 0 C, weak enough to lose and strong enough to lift a in a few ns
XMupb b a vdda vdda sg13_hv_pmos w=0.3u l=6u as=0.102p ad=0.102p ps=1.28u pd=1.28u        ; a third of the a pull-up, so a rises first on vdda alone

* DEFINED STATE
* With vddd absent both pull-downs are off. The keeper and the weaker b pull-up
* each settle the latch with a high and b low, so out rests low. Either one
* alone was enough at tt, ss_hot and ff_cold.
XMkeep b a vss vss sg13_hv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u         ; conducts only while a is high, so it never holds current at rest

* LATCH CAPACITORS
* while one pull-down hands over to the other, a and b are held only by the weak
* pull-ups, and the other node's swing coupled them 0.43 V below ground
XCa a vss cap_cmim w=5u l=5u  ; about 40 fF, keeps the dip near 0.2 V at ff and adds about 3 ns
XCb b vss cap_cmim w=5u l=5u

* OUTPUT INVERTERS
XMoutn out a vss vss sg13_hv_nmos w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u         ; 100 fF load
XMoutp out a vdda vdda sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u       ; twice the NMOS for equal edges
XMoutbn outb out vss vss sg13_hv_nmos w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u     ; driven from out, so outb is the complement in every state
XMoutbp outb out vdda vdda sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

.ends
