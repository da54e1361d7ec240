.subckt tarcab_slicer inp inn en enb vbp cmp vdda vddd vss

* BIAS SWITCH
XMpass bias enb vbp vdda sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u      ; carries no DC current, so minimum size
XMpark bias en vdda vdda sg13_hv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u      ; parks both current sources off when disabled, slowly, so the bias edge does not kick s2 above vdda through XMgainp

* INPUT PAIR
XMtail tail bias vdda vdda sg13_hv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.7u pd=20.7u      ; about 3.3 uA from the 10 uA w=20u l=2u bias diode
* The pair's wells are on vdda. With the wells on the tail, vout's fall at
* COMPARE exit coupled the tail to 7 mV through XMinp's accumulated gate, and
* d2 forward-biased XMinn's drain junction by 0.7 V. The body effect costs
* little headroom at inn = 1.7 V, where the well is only 0.3 V above the tail.
XMinp d1 inp tail vdda sg13_hv_pmos w=4u l=1.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u          ; 6 um2 keeps inn below 11 fF, tail 2.73 V at inn = 1.7 V (ss, 0 C)
XMinn d2 inn tail vdda sg13_hv_pmos w=4u l=1.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u          ; same as the inp device

* MIRROR LOAD
XMload2 d2 d2 vss vss sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u             ; 16 um2 in moderate inversion for low offset, Vgs below 0.85 V for the pair at inn = 0.2 V
XMload1 d1 d2 vss vss sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u             ; same as the diode

* GAIN STAGE
XMgainp s2 bias vdda vdda sg13_hv_pmos w=5u l=3u as=1.7p ad=1.7p ps=10.7u pd=10.7u         ; half the tail, as one side of the mirror carries at balance
XMgainn s2 d1 vss vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u             ; mirror W/L at a sixteenth of its gate area to keep d1 light
XMclear s2 clear vss vss sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u      ; holds cmp low when disabled

* CLEAR
* At enable the clear gate falls over about 20 ns through the RC, because
* released at the shifter's edge XMclear's channel charge took s2 to -0.13 V
* (ff, 0 C). At disable XMclrf raises it at once, since a slow clear let the
* parking bias kick s2 0.33 V above vdda (ss, 0 C). The fast fall of s2 then
* reaches the down shifter only through its filter.
XMclrn clear_d en vss vss sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMclrp clear_d en vdda vdda sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMclrf clear en vdda vdda sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u        ; raises clear within a few ns at disable, before the parked bias can kick s2 above vdda
XCclear_d clear_d vss cap_cmim w=4u l=4u                                                   ; holds the inverter's own edge kick
XRclear clear_d clear vss rhigh w=0.5u l=60u                                                ; about 170 kOhm
XCclear clear vss cap_cmim w=8u l=8u

* DOWN SHIFTER
* s2 reaches the shifter through an RC of about 3 ns. A decision's edge on s2
* (2.5 V/ns at ff) coupled through XMdownp's overlap and took s3 below ground.
XRfilter s2 s2f vss rhigh w=0.5u l=30u                                                      ; about 80 kOhm
XCfilter s2f vss cap_cmim w=5u l=5u
XMdownp s3 s2f vddd vddd sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u         ; wide because it has only 1.08 V of gate drive at ss
XMdownn s3 s2f vss vss sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u         ; sees the whole vdda swing on its gate
XMoutn cmp s3 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u         ; drives one standard-cell input
XMoutp cmp s3 vddd vddd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends
