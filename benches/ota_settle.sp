OTA settling in its integrator, largest C1 packet at full scale
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../build/xschem/ota.spice
.include ../build/xschem/integrator.spice
.include ../build/xschem/bias.spice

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

* C1 bank, 17 units per side, each its own instance: top plates tp/tn, bottom plates bp/bn
.subckt units17 top bottom
XC0 top bottom cap_cmim w=6.0e-6 l=6.0e-6
XC1 top bottom cap_cmim w=6.0e-6 l=6.0e-6
XC2 top bottom cap_cmim w=6.0e-6 l=6.0e-6
XC3 top bottom cap_cmim w=6.0e-6 l=6.0e-6
XC4 top bottom cap_cmim w=6.0e-6 l=6.0e-6
XC5 top bottom cap_cmim w=6.0e-6 l=6.0e-6
XC6 top bottom cap_cmim w=6.0e-6 l=6.0e-6
XC7 top bottom cap_cmim w=6.0e-6 l=6.0e-6
XC8 top bottom cap_cmim w=6.0e-6 l=6.0e-6
XC9 top bottom cap_cmim w=6.0e-6 l=6.0e-6
XC10 top bottom cap_cmim w=6.0e-6 l=6.0e-6
XC11 top bottom cap_cmim w=6.0e-6 l=6.0e-6
XC12 top bottom cap_cmim w=6.0e-6 l=6.0e-6
XC13 top bottom cap_cmim w=6.0e-6 l=6.0e-6
XC14 top bottom cap_cmim w=6.0e-6 l=6.0e-6
XC15 top bottom cap_cmim w=6.0e-6 l=6.0e-6
XC16 top bottom cap_cmim w=6.0e-6 l=6.0e-6
.ends
XC1P tp bp units17
XC1N tn bn units17
XWTP tp 0 cparasitic C=10f
XWTN tn 0 cparasitic C=10f
XWBP bp 0 cparasitic C=20f
XWBN bn 0 cparasitic C=20f

* C1 switches: input TGs, top plates to VCMI, dump to the summing nodes, bottom plates to VCM
XSPN bp s1 inp 0 sg13_hv_nmos w=0.6u l=0.45u ng=1 m=17
XSPP inp s1b bp vdd sg13_hv_pmos w=1.5u l=0.45u ng=1 m=17
XSNN bn s1 inn 0 sg13_hv_nmos w=0.6u l=0.45u ng=1 m=17
XSNP inn s1b bn vdd sg13_hv_pmos w=1.5u l=0.45u ng=1 m=17
XTP tp t1 vcmi 0 sg13_hv_nmos w=0.4u l=0.45u ng=1 m=17
XTN tn t1 vcmi 0 sg13_hv_nmos w=0.4u l=0.45u ng=1 m=17
XDP tp d1 sump 0 sg13_hv_nmos w=0.4u l=0.45u ng=1 m=17
XDN tn d1 sumn 0 sg13_hv_nmos w=0.4u l=0.45u ng=1 m=17
XBPN bp b1 vcm 0 sg13_hv_nmos w=0.4u l=0.45u ng=1 m=17
XBPP vcm b1b bp vdd sg13_hv_pmos w=1.0u l=0.45u ng=1 m=17
XBNN bn b1 vcm 0 sg13_hv_nmos w=0.4u l=0.45u ng=1 m=17
XBNP vcm b1b bn vdd sg13_hv_pmos w=1.0u l=0.45u ng=1 m=17

* idle C2 bank, top plates held at VCMI: its open dump switches load the summing nodes
XD2P sump 0 vcmi 0 sg13_hv_nmos w=0.4u l=0.45u ng=1 m=12
XD2N sumn 0 vcmi 0 sg13_hv_nmos w=0.4u l=0.45u ng=1 m=12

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
