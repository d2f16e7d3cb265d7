* mixer_core: charge moved by one sample and one dump of each bank
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../build/xschem/mixer_core.spice
.options method=gear reltol=1e-4

* The bench capacitor is 1 nF per side, a thousand times a bank, so the island's and summing
* node's own 60 to 90 fF keep under 0.01% of a packet. The control block below repeats that value.
.param edge=0.5n

* supplies and references
Vvdd vdd 0 {vdd}
Vvcm vcm 0 {vdd/2}
Vvcmi vcmi 0 {vdd/3}

* 1 V differential at VCM through 1k per side
Vinp sourcep vcm 0.5
Vinn sourcen vcm -0.5
Rinp sourcep inp 1k
Rinn sourcen inn 1k

* summing nodes
Cbenchp sump vcmi 1n
Cbenchn sumn vcmi 1n
Rbiasp sump vcmi 1G
Rbiasn sumn vcmi 1G

* bank C1: positive sample, 1.1 us sampling instant, dump 1.33 to 2.40 us
VT1 t1 0 pwl(0 {vdd} 1100n {vdd} {1100n+edge} 0 2480n 0 {2480n+edge} {vdd})
VSP1 sp1 0 pwl(0 0 128n 0 {128n+edge} {vdd} 1180n {vdd} {1180n+edge} 0)
VSP1B sp1b 0 pwl(0 {vdd} 128n {vdd} {128n+edge} 0 1180n 0 {1180n+edge} {vdd})
VB1 b1 0 pwl(0 {vdd} 50n {vdd} {50n+edge} 0 1330n 0 {1330n+edge} {vdd})
VB1B b1b 0 pwl(0 0 50n 0 {50n+edge} {vdd} 1330n {vdd} {1330n+edge} 0)
VD1 d1 0 pwl(0 0 1330n 0 {1330n+edge} {vdd} 2400n {vdd} {2400n+edge} 0)

* bank C2: negative sample, 2.35 us sampling instant, dump 2.58 to 3.65 us
VT2 t2 0 pwl(0 {vdd} 2350n {vdd} {2350n+edge} 0 3730n 0 {3730n+edge} {vdd})
VSN2 sn2 0 pwl(0 0 1378n 0 {1378n+edge} {vdd} 2430n {vdd} {2430n+edge} 0)
VSN2B sn2b 0 pwl(0 {vdd} 1378n {vdd} {1378n+edge} 0 2430n 0 {2430n+edge} {vdd})
VB2 b2 0 pwl(0 {vdd} 1300n {vdd} {1300n+edge} 0 2580n 0 {2580n+edge} {vdd})
VB2B b2b 0 pwl(0 0 1300n 0 {1300n+edge} {vdd} 2580n {vdd} {2580n+edge} 0)
VD2 d2 0 pwl(0 0 2580n 0 {2580n+edge} {vdd} 3650n {vdd} {3650n+edge} 0)

Xcore inp inn vcm vcmi sump sumn sp1 sp1b 0 vdd t1 d1 b1 b1b 0 vdd sn2 sn2b t2 d2 b2 b2b vdd 0 mixer_core

.control
save v(inp) v(inn) v(sump) v(sumn) v(vcmi)
tran 0.5n 3800n 0 1n

let input = v(inp) - v(inn)
let summing = v(sump) - v(sumn)
let common = (v(sump) + v(sumn))/2
let input1 = -99
let input2 = -99
let before1 = -99
let after1 = -99
let before2 = -99
let after2 = -99
let cmbefore1 = -99
let cmafter1 = -99
meas tran input1 find input at=1100n
meas tran input2 find input at=2350n
meas tran before1 find summing at=1320n
meas tran after1 find summing at=2450n
meas tran before2 find summing at=2570n
meas tran after2 find summing at=3700n
meas tran cmbefore1 find common at=1320n
meas tran cmafter1 find common at=2450n
if input1 < -90 or input2 < -90 or before1 < -90 or after1 < -90 or before2 < -90 or after2 < -90 or cmbefore1 < -90 or cmafter1 < -90
  echo "a measurement failed"
  let meas_failures = 1
else
  let meas_failures = 0
end

* The bench capacitor holds the moved charge. Each top plate was sampled at VCMI and ends at its summing
* node, so its swing is the input plus the summing node's final offset from VCMI, not just the step.
let step1 = after1 - before1
let step2 = after2 - before2
let q_c1_fc = -1e-9*step1*1e15
let q_c2_fc = 1e-9*step2*1e15
let c1_ff = q_c1_fc/(input1 + after1)
let c2_ff = q_c2_fc/(input2 - after2)
* kit unit at tt: 54 fF of area plus 0.96 fF of perimeter
let c1_units = c1_ff/54.96
let c2_units = c2_ff/54.96
let c1_err_pct = 100*(c1_ff/(17*54.96) - 1)
let c2_err_pct = 100*(c2_ff/(12*54.96) - 1)
let ratio_err_ppm = 1e6*((c2_ff/c1_ff)/(12/17) - 1)
let cm_charge_c1_fc = 1e-9*(cmafter1 - cmbefore1)*1e15
print input1 q_c1_fc q_c2_fc c1_ff c2_ff c1_units c2_units c1_err_pct c2_err_pct ratio_err_ppm cm_charge_c1_fc meas_failures
.endc
.end
