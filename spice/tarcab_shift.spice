.subckt tarcab_shift in out outb vdda vddd vss

* INPUT INVERTER ON VDDD
XMinvn inb in vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; loaded by one 4u HV gate
XMinvp inb in vddd vddd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; twice the NMOS for a centred trip point

* PULL-DOWNS
XMdowna a in vss vss sg13_hv_nmos w=4u l=0.6u as=1.36p ad=1.36p ps=8.68u pd=8.68u        ; about 90 uA at 1.08 V of gate drive (ss, 0 C), five times the a pull-up at 3.6 V
XMdownb b inb vss vss sg13_hv_nmos w=4u l=0.6u as=1.36p ad=1.36p ps=8.68u pd=8.68u       ; same as the a side

* LATCH PULL-UPS
XMupa a b vdda vdda sg13_hv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u        ; 12 to 19 uA at ss, 0 C, weak enough to lose and strong enough to lift a in a few ns
XMupb b a vdda vdda sg13_hv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u        ; same as the a pull-up, its gate area coupled b's fall into a

* KEEPERS
* The node that is low stays held until the other node has fallen. The pull-down
* that lets go dumps its channel charge, and the falling node couples through
* the pull-up gates, so a released node went 0.2 V below ground at ff. The
* keepers conduct only while the opposite node is high, so they hold no current
* at rest and never fight a pull-down.
XMkeepa a b vss vss sg13_hv_nmos w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u          ; holds a while b falls
XMkeepb b a vss vss sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u          ; holds b while a falls, small because its own charge lands on b as a passes its threshold
XMlateb b outb vss vss sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u       ; outb falls two inverters after a, so b is held until a is at ground

* DEFINED STATE
* With vddd absent both pull-downs are off. XMkeepb and XMlateb act on b only,
* so the latch settles with a high and b low, and out rests low.

* LATCH CAPACITORS
* the keepers alone left a 0.17 V dip at ff, because a and b fall in well
* under a nanosecond without these
XCa a vss cap_cmim w=5u l=5u  ; about 40 fF, adds about 3 ns
XCb b vss cap_cmim w=7u l=7u  ; larger, as out does not wait for b, and b takes the last of a's fall unheld

* OUTPUT INVERTERS
XMoutn out a vss vss sg13_hv_nmos w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u         ; 100 fF load
XMoutp out a vdda vdda sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u       ; twice the NMOS for equal edges
XMoutbn outb out vss vss sg13_hv_nmos w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u     ; driven from out, so outb is the complement in every state
XMoutbp outb out vdda vdda sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

.ends
