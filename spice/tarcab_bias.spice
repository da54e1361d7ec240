.subckt tarcab_bias iref bias_en bias_enb vbp vbn vbcp vbcn vdac ready vdda vddd vss

* REFERENCE
* vbn stays on the iref diode while disabled, so bias enable shares no charge
* with the iref pin. The power-down opens the drains of the vbn mirrors instead.
XMref iref iref vss vss sg13_hv_nmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u  ; 0.5 uA/um, moderate inversion
XMpass vbn vdda iref vss sg13_hv_nmos w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; always on, gate sees vdda

* PMOS SOURCE BIAS
* XMnp is switched at its source, so its drain stays on vbp. A drain switch
* shared XMnp's grounded drain with vbp, which stepped 175 mV down on the
* enable edge and kicked the core's sre_enb 10 mV below ground (ff_cold).
XMnp vbp vbn np vss sg13_hv_nmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u  ; 10 uA
XMenp np bias_en vss vss sg13_hv_nmos w=80u l=0.6u ng=8 as=15.2p ad=13.6p ps=103u pd=88u  ; about 0.3 mV at 10 uA (ss, 0 C), so the bias current moves by under 1 %
XMbp vbp vbp vdda vdda sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u  ; 0.5 uA/um keeps the tail out of triode at vin 1.7 V
XMoffp vbp bias_en vdda vdda sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* CASCODE BIAS
XMncp ncp vbn vss vss sg13_hv_nmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u
XMencp ncp bias_enb vbcp vdda sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMbcp vbcp vbcp vdda vdda sg13_hv_pmos w=3u l=1u as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; about 0.3 V across the fold top mirror
XMoffcp vbcp bias_en vdda vdda sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMpcn vbcn vbp vdda vdda sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u
XMbcn vbcn vbcn vss vss sg13_hv_nmos w=1.7u l=2u as=0.578p ad=0.578p ps=4.08u pd=4.08u  ; about 0.3 V across the fold sinks
XMoffcn vbcn bias_enb vss vss sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdmcn vbcn bias_en vbcn vss sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; takes back XMoffcn's charge, which took vbcn 60 mV below ground

* TRIM DAC BIAS
* 64 fingers of the DAC unit, so each unit carries 1/64 of the 1.6 uA
XMndac ndac vbn vss vss sg13_hv_nmos w=3.2u l=2u as=1.09p ad=1.09p ps=7.08u pd=7.08u  ; 1.6 uA
XMendac ndac bias_enb vdac vdda sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdac vdac vdac vdda vdda sg13_hv_pmos w=32u l=8u ng=64 as=6.23p ad=6.08p ps=57.9u pd=56.3u
XMoffdac vdac bias_en vdda vdda sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* READY, BENCH CURRENT
XMrdi isense iref vss vss sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.7u pd=20.7u  ; 5 uA against about 1 uA
XMrdp isense vss vdda vdda sg13_hv_pmos w=0.3u l=40u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* READY, SUPPLY
* one PMOS diode and an NMOS threshold put the trip point near 1.5 V, below
* 3.0 V with margin at ss_cold, so it only guards against a missing supply
XMsv1 sv1 sv1 vdda vdda sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsvl sv1 vdda vss vss sg13_hv_nmos w=0.3u l=40u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMsvn vlow sv1 vss vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMsvp vlow vss vdda vdda sg13_hv_pmos w=0.3u l=40u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* READY, NOR OF THE TWO FAULTS
XMr1 rdy_a isense rn1 vdda sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMr2 rn1 vlow vdda vdda sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMr3 rdy_a isense vss vss sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMr4 rdy_a vlow vss vss sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* READY, DOWN SHIFT
* HV inverter on vddd takes the vdda-level gate, then a core inverter restores the edge
XMd1 rdy_b rdy_a vss vss sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMd2 rdy_b rdy_a vddd vddd sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMd3 ready rdy_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMd4 ready rdy_b vddd vddd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends tarcab_bias
