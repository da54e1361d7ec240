* Tarcab core trim DAC step and pair transconductance

* PARAMETERS
* code bits of the DAC and the differential input step
.param bit0=0 bit1=0 bit2=0 bit3=0 bit4=0 bit5=0 dvin=0

* FORCE
Vdda vdda 0 {vdd}

* bias diodes sized as in the bias generator, each fed from the bench
Ibp vbp 0 10u
XMbp vbp vbp vdda vdda sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u
Idac vdac 0 1.6u
XMdac vdac vdac vdda vdda sg13_hv_pmos w=32u l=8u ng=64 as=6.23p ad=6.08p ps=57.9u pd=56.3u

* both inputs at mid range behind the 10 kOhm source
Vcm vcm 0 0.95
Rsrc vcm vin 10k
Vcmn vcmn 0 {0.95 - dvin}
Rsrcn vcmn vinn 10k

* fold and SRE nodes held at their operating points in the buffer at tt
Vfold_l fold_l 0 0.3
Vfold_r fold_r 0 0.3
Vsre_l sre_l 0 0.1
Vsre_r sre_r 0 0.1
Rsre vdda sre_en 1k

* trim levels as the level shifters give them, each through 1 kOhm
Vtrim0 t0 0 {bit0 * vdd}
Vtrim1 t1 0 {bit1 * vdd}
Vtrim2 t2 0 {bit2 * vdd}
Vtrim3 t3 0 {bit3 * vdd}
Vtrim4 t4 0 {bit4 * vdd}
Vtrim5 t5 0 {bit5 * vdd}
Vtrimb0 tb0 0 {(1 - bit0) * vdd}
Vtrimb1 tb1 0 {(1 - bit1) * vdd}
Vtrimb2 tb2 0 {(1 - bit2) * vdd}
Vtrimb3 tb3 0 {(1 - bit3) * vdd}
Vtrimb4 tb4 0 {(1 - bit4) * vdd}
Vtrimb5 tb5 0 {(1 - bit5) * vdd}
Rtrim0 t0 trim0 1k
Rtrim1 t1 trim1 1k
Rtrim2 t2 trim2 1k
Rtrim3 t3 trim3 1k
Rtrim4 t4 trim4 1k
Rtrim5 t5 trim5 1k
Rtrimb0 tb0 trimb0 1k
Rtrimb1 tb1 trimb1 1k
Rtrimb2 tb2 trimb2 1k
Rtrimb3 tb3 trimb3 1k
Rtrimb4 tb4 trimb4 1k
Rtrimb5 tb5 trimb5 1k

* DUT
Xdut vin vinn fold_l fold_r sre_l sre_r sre_en vbp vdac
+ trim0 trim1 trim2 trim3 trim4 trim5 trimb0 trimb1 trimb2 trimb3 trimb4 trimb5 vdda 0 tarcab_core

* MEASURES
* differential current into the fold nodes, positive into fold_l
.control
set num_threads=1
op
let zero = i(vfold_l) - i(vfold_r)
setplot const
let code0 = op1.zero

alterparam bit0=1
reset
op
let code1 = i(vfold_l) - i(vfold_r)
setplot const
let code1 = op2.code1

alterparam bit1=1
alterparam bit2=1
alterparam bit3=1
alterparam bit4=1
reset
op
let code31 = i(vfold_l) - i(vfold_r)
setplot const
let code31 = op3.code31

alterparam bit0=0
alterparam bit1=0
alterparam bit2=0
alterparam bit3=0
alterparam bit4=0
alterparam bit5=1
reset
op
let code32 = i(vfold_l) - i(vfold_r)
setplot const
let code32 = op4.code32

alterparam bit0=1
alterparam bit1=1
alterparam bit2=1
alterparam bit3=1
alterparam bit4=1
reset
op
let code63 = i(vfold_l) - i(vfold_r)
setplot const
let code63 = op5.code63

* transconductance of the input pair at code 0, vin against vinn
alterparam bit0=0
alterparam bit1=0
alterparam bit2=0
alterparam bit3=0
alterparam bit4=0
alterparam bit5=0
alterparam dvin=0.5m
reset
op
let upper = i(vfold_l) - i(vfold_r)
setplot const
let upper = op6.upper
alterparam dvin=-0.5m
reset
op
let lower = i(vfold_l) - i(vfold_r)
setplot const
let lower = op7.lower

let step_na = (code1 - code0) * 1e9
let full_scale_na = (code63 - code0) * 1e9
let average = (code63 - code0) / 63
let carry_dnl_lsb = (code32 - code31) / average - 1
let gm_us = abs(upper - lower) / 1m * 1e6
print step_na full_scale_na carry_dnl_lsb gm_us
.endc
.end
