OTA settling in its integrator, largest C1 packet at full scale
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../build/xschem/ota.spice
.include ../build/xschem/integrator.spice
.include ../build/xschem/bias.spice
.include ../build/xschem/mixer_core.spice

* slot timing: the dump slot starts at tdump, the sampling slot one slot earlier
.param tick=78.125n slot=1.25u tdump=2u tsamp={tdump-slot} edge=1n trst=0.5u

* supplies and reference
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Rref vdd iref 5Meg
xbias iref vbp vbpc vbnc vbn vcm vcmi vdd 0 bias

* full-scale differential input, 1 V, common mode at VCM through 1 kohm
Vcmin inps 0 {vdd/2}
Vinp inpx inps 0.5
Vinn innx inps -0.5
Rinp inpx inp 1k
Rinn innx inn 1k

* phases: reset released mid-tick, Cd reset in the sampling slot, Cd in from the first dump tick
Vrst rst 0 pwl(0 {vdd} {trst} {vdd} {trst+edge} 0)
Vrstb rstb 0 pwl(0 0 {trst} 0 {trst+edge} {vdd})
Vdci dci 0 pwl(0 {vdd} {tsamp+8*tick} {vdd} {tsamp+8*tick+edge} 0 {tdump} 0 {tdump+edge} {vdd}
+ {tdump+8*tick} {vdd} {tdump+8*tick+edge} 0)
Vdcib dcib 0 pwl(0 0 {tsamp+8*tick} 0 {tsamp+8*tick+edge} {vdd} {tdump} {vdd} {tdump+edge} 0
+ {tdump+8*tick} 0 {tdump+8*tick+edge} {vdd})
Vdcr dcr 0 pwl(0 0 {tsamp+9*tick} 0 {tsamp+9*tick+edge} {vdd} {tsamp+15*tick} {vdd} {tsamp+15*tick+edge} 0)
Vdcrb dcrb 0 pwl(0 {vdd} {tsamp+9*tick} {vdd} {tsamp+9*tick+edge} 0 {tsamp+15*tick} 0 {tsamp+15*tick+edge} {vdd})
Vt1 t1 0 pwl(0 {vdd} {tsamp+14*tick} {vdd} {tsamp+14*tick+edge} 0)
Vs1 s1 0 pwl(0 {vdd} {tsamp+15*tick} {vdd} {tsamp+15*tick+edge} 0)
Vs1b s1b 0 pwl(0 0 {tsamp+15*tick} 0 {tsamp+15*tick+edge} {vdd})
Vd1 d1 0 pwl(0 0 {tdump} 0 {tdump+edge} {vdd} {tdump+15*tick} {vdd} {tdump+15*tick+edge} 0)
Vb1 b1 0 pwl(0 0 {tdump} 0 {tdump+edge} {vdd} {tdump+15*tick} {vdd} {tdump+15*tick+edge} 0)
Vb1b b1b 0 pwl(0 {vdd} {tdump} {vdd} {tdump+edge} 0 {tdump+15*tick} 0 {tdump+15*tick+edge} {vdd})

* C2 samples while C1 dumps, so its top plates sit at VCMI and its dump switches are open
Vt2 t2 0 {vdd}
Vs2 s2 0 {vdd}
Vs2b s2b 0 0
Vd2 d2 0 0
Vb2 b2 0 0
Vb2b b2b 0 {vdd}

* the mixer itself, with its exchanged-input switches held open
xmix inp inn vcm vcmi sump sumn s1 s1b 0 vdd t1 d1 b1 b1b s2 s2b 0 vdd t2 d2 b2 b2b vdd 0 mixer_core

* integrator and OTA, 1 pF next stage per output
xint sump sumn outp outn vcm vcmi dci dcib dcr dcrb rst rstb vdd 0 integrator
xota sump sumn outp outn vcm vbp vbpc vbnc vbn dci dcib dcr dcrb rst rstb vdd 0 ota
XCLP outp 0 cap_cmim w=25.8e-6 l=25.8e-6
XCLN outn 0 cap_cmim w=25.8e-6 l=25.8e-6

.options method=gear reltol=1e-4
.control
save v(outp) v(outn)
tran 0.2n 2.7u 0 0.5n
wrdata settle.dat v(outp,outn)
.endc
.end
