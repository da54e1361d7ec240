* OPERATING-POINT HINTS
* the PSP devices have no Newton limiting, so the bias and the interlock logic
* start near their solution to keep the first iterations finite
.nodeset v(iref)=0.72 v(xdut.vbn)=0.72 v(xdut.vbp)={vdd-0.92} v(xdut.vbcp)={vdd-1.12} v(xdut.vbcn)=1.1 v(xdut.vdac)={vdd-0.8}
.nodeset v(xdut.xswitch.cd1_n)={vdd} v(xdut.xswitch.cd1)=0 v(xdut.xswitch.cd2_n)={vdd} v(xdut.xswitch.cd2)=0
.nodeset v(xdut.xswitch.cd3_n)={vdd} v(xdut.xswitch.cd3)=0 v(xdut.xswitch.fb_close)={vdd} v(xdut.xswitch.fb_open)=0
.nodeset v(xdut.xswitch.cd1_d)={vdd} v(xdut.xswitch.cd2_d)={vdd} v(xdut.xswitch.cd3_d)={vdd} v(xdut.xswitch.fb_y)={vdd}
.nodeset v(xdut.xswitch.fb)={vdd} v(xdut.xswitch.fb_b)=0 v(xdut.xswitch.mi)={vdd} v(xdut.xswitch.mi_b)=0
.nodeset v(xdut.sh_b)={vdd} v(xdut.sh)=0 v(xdut.xswitch.fb_h)={vdd} v(xdut.xswitch.hold_b)=0
.nodeset v(vout)={vcm} v(xdut.vinn)={vcm} v(xdut.gp)={vdd-0.8} v(xdut.gn)=0.78 v(xdut.fold_l)=0.3 v(xdut.fold_r)=0.3
.nodeset v(xdut.xfold.pm)={vdd-0.9} v(xdut.sre_l)=0.1 v(xdut.sre_r)=0.1
* XMenp's drain, without which one mismatch sample at ss_cold ended in NaN at
* iref after every stepping fallback
.nodeset v(xdut.xbias.np)=0
.nodeset v(xdut.xsh_bias.a)=0 v(xdut.xsh_bias.b)={vdd} v(xdut.bias_en)={vdd} v(xdut.bias_enb)=0 v(xdut.xclassab.park_p)={vdd}
.nodeset v(xdut.xsh_slicer.a)={vdd} v(xdut.xsh_slicer.b)=0 v(xdut.slicer_en)=0 v(xdut.slicer_enb)={vdd}
* the parked slicer's inner nodes carry only leakage, and left unhinted they
* sent mismatch samples at ff_cold into the transient fallback
.nodeset v(xdut.xslicer.s2)=0 v(xdut.xslicer.s2f)=0 v(xdut.xslicer.s3)={vddd} v(xdut.xslicer.clear)={vdd}
.nodeset v(xdut.xsh_compare.a)={vdd} v(xdut.xsh_compare.b)=0 v(xdut.compare)=0 v(xdut.compareb)={vdd}
.nodeset v(xdut.xsh_class10.a)={load > 0 ? 0 : vdd} v(xdut.xsh_class10.b)={load > 0 ? vdd : 0} v(xdut.class10)={load > 0 ? vdd : 0} v(xdut.class10b)={load > 0 ? 0 : vdd}
.nodeset v(xdut.xsh_class20.a)={load == 2 ? 0 : vdd} v(xdut.xsh_class20.b)={load == 2 ? vdd : 0} v(xdut.class20)={load == 2 ? vdd : 0} v(xdut.class20b)={load == 2 ? 0 : vdd}
.nodeset v(xdut.xsh_trim0.a)={vdd} v(xdut.xsh_trim0.b)=0 v(xdut.trim0)=0 v(xdut.trimb0)={vdd}
.nodeset v(xdut.xsh_trim1.a)={vdd} v(xdut.xsh_trim1.b)=0 v(xdut.trim1)=0 v(xdut.trimb1)={vdd}
.nodeset v(xdut.xsh_trim2.a)={vdd} v(xdut.xsh_trim2.b)=0 v(xdut.trim2)=0 v(xdut.trimb2)={vdd}
.nodeset v(xdut.xsh_trim3.a)={vdd} v(xdut.xsh_trim3.b)=0 v(xdut.trim3)=0 v(xdut.trimb3)={vdd}
.nodeset v(xdut.xsh_trim4.a)={vdd} v(xdut.xsh_trim4.b)=0 v(xdut.trim4)=0 v(xdut.trimb4)={vdd}
.nodeset v(xdut.xsh_trim5.a)=0 v(xdut.xsh_trim5.b)={vdd} v(xdut.trim5)={vdd} v(xdut.trimb5)=0
* Newton from these hints needs more than the default 100 iterations with mismatch
.option itl1=1000
