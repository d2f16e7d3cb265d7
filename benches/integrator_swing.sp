Integrator output against a static input, clocked C1/C2 ping-pong, one channel
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../build/xschem/ota.spice
.include ../build/xschem/integrator.spice
.include ../build/xschem/bias.spice
.include ../build/xschem/mixer_core.spice

* vin = 0.585 V puts the outputs at VCM +- 0.53 V, as the I outputs at full scale and theta = 0.
* Compression is vout_avg at vin = 0.585 V against ten times that at 0.0585 V.
.param vin=0.585 tick=78.125n slot={16*tick} edge=1n trst=0.5u t0={2*slot}

* supplies and reference
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Rref vdd iref 5Meg
xbias iref vbp vbpc vbnc vbn vcm vcmi vdd 0 bias

* static differential input around VCM through 1 kohm per side
Ecm incm 0 vcm 0 1
Vinp srcp incm {vin/2}
Vinn srcn incm {-vin/2}
Rsrcp srcp inp 1k
Rsrcn srcn inn 1k

* reset
Vrst rst 0 pwl(0 {vdd} {trst} {vdd} {trst+edge} 0)
Vrstb rstb 0 pwl(0 0 {trst} 0 {trst+edge} {vdd})

* C1 samples in even slots and dumps in odd ones, C2 the other way round
Vt1 t1 0 pulse(0 {vdd} {t0} {edge} {edge} {14*tick} {2*slot})
Vs1 s1 0 pulse(0 {vdd} {t0} {edge} {edge} {15*tick} {2*slot})
Vs1b s1b 0 pulse({vdd} 0 {t0} {edge} {edge} {15*tick} {2*slot})
Vd1 d1 0 pulse(0 {vdd} {t0+slot} {edge} {edge} {15*tick} {2*slot})
Vb1 b1 0 pulse(0 {vdd} {t0+slot} {edge} {edge} {15*tick} {2*slot})
Vb1b b1b 0 pulse({vdd} 0 {t0+slot} {edge} {edge} {15*tick} {2*slot})
Vt2 t2 0 pulse(0 {vdd} {t0+slot} {edge} {edge} {14*tick} {2*slot})
Vs2 s2 0 pulse(0 {vdd} {t0+slot} {edge} {edge} {15*tick} {2*slot})
Vs2b s2b 0 pulse({vdd} 0 {t0+slot} {edge} {edge} {15*tick} {2*slot})
Vd2 d2 0 pulse(0 {vdd} {t0+2*slot} {edge} {edge} {15*tick} {2*slot})
Vb2 b2 0 pulse(0 {vdd} {t0+2*slot} {edge} {edge} {15*tick} {2*slot})
Vb2b b2b 0 pulse({vdd} 0 {t0+2*slot} {edge} {edge} {15*tick} {2*slot})

* Cd across Cf for ticks 0 to 8 of every slot, reset for ticks 9 to 15
Vdci dci 0 pulse(0 {vdd} {t0+slot} {edge} {edge} {8*tick} {slot})
Vdcib dcib 0 pulse({vdd} 0 {t0+slot} {edge} {edge} {8*tick} {slot})
Vdcr dcr 0 pulse(0 {vdd} {t0+slot+9*tick} {edge} {edge} {6*tick} {slot})
Vdcrb dcrb 0 pulse({vdd} 0 {t0+slot+9*tick} {edge} {edge} {6*tick} {slot})

* mixer, integrator and OTA, 1 pF next stage per output
xmix inp inn vcm vcmi sump sumn s1 s1b 0 vdd t1 d1 b1 b1b s2 s2b 0 vdd t2 d2 b2 b2b vdd 0 mixer_core
xint sump sumn outp outn vcm vcmi dci dcib dcr dcrb rst rstb vdd 0 integrator
xota sump sumn outp outn vcm vbp vbpc vbnc vbn dci dcib dcr dcrb rst rstb vdd 0 ota
XCLP outp 0 cap_cmim w=25.8e-6 l=25.8e-6
XCLN outn 0 cap_cmim w=25.8e-6 l=25.8e-6

.options method=gear reltol=1e-4
.control
save v(outp) v(outn)

* 64 slots give the 20 kHz pole about ten time constants
tran 2n 90u 70u
let vout = v(outp) - v(outn)
let vout_avg = 0
meas tran vout_avg avg vout from=80u to=90u
meas tran vout_early avg vout from=70u to=80u
if vout_avg = 0
  echo "Error: vout_avg not measured"
  quit 1
end
let settling_pct = 100*(vout_avg - vout_early)/vout_avg
print vout_avg settling_pct
.endc
.end
