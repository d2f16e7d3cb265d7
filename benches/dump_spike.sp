Dump spike of one channel: the output's dip at each DCI rise, for the model
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../build/xschem/ota.spice
.include ../build/xschem/integrator.spice
.include ../build/xschem/bias.spice
.include ../build/xschem/mixer_core.spice

* Five dumps in the sequencer's own tick pattern, one of each kind the detector makes, from
* different old outputs: C1 from zero (slot b), C2 positive (c), no bank (d), C2 negative (e)
* and C1 (f). The input is a DC full scale, so every packet is a full-scale one.
.param vin=1 tick=78.125n slot=1.25u edge=1n trst=0.5u
.param sa=1u sb={sa+slot} sc={sa+2*slot} sd={sa+3*slot} se={sa+4*slot} sf={sa+5*slot}

* supplies and reference
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Rref vdd iref 5Meg
xbias iref vbp vbpc vbnc vbn vcm vcmi vdd 0 bias

* full-scale differential input, common mode at VCM through 1 kohm. A run with vin=-1 gives
* the other polarity, and half the difference of the two takes out every input-free step.
Vcmin inps 0 {vdd/2}
Vinp inpx inps {vin/2}
Vinn innx inps {-vin/2}
Rinp inpx inp 1k
Rinn innx inn 1k

* reset, then DCI in ticks 0 to 7 and DCR in ticks 9 to 14 of every slot
Vrst rst 0 pwl(0 {vdd} {trst} {vdd} {trst+edge} 0)
Vdci dci 0 pwl(0 {vdd} {sa+8*tick} {vdd} {sa+8*tick+edge} 0
+ {sb} 0 {sb+edge} {vdd} {sb+8*tick} {vdd} {sb+8*tick+edge} 0
+ {sc} 0 {sc+edge} {vdd} {sc+8*tick} {vdd} {sc+8*tick+edge} 0
+ {sd} 0 {sd+edge} {vdd} {sd+8*tick} {vdd} {sd+8*tick+edge} 0
+ {se} 0 {se+edge} {vdd} {se+8*tick} {vdd} {se+8*tick+edge} 0
+ {sf} 0 {sf+edge} {vdd} {sf+8*tick} {vdd} {sf+8*tick+edge} 0)
Vdcr dcr 0 pwl(0 0 {sa+9*tick} 0 {sa+9*tick+edge} {vdd} {sa+15*tick} {vdd} {sa+15*tick+edge} 0
+ {sb+9*tick} 0 {sb+9*tick+edge} {vdd} {sb+15*tick} {vdd} {sb+15*tick+edge} 0
+ {sc+9*tick} 0 {sc+9*tick+edge} {vdd} {sc+15*tick} {vdd} {sc+15*tick+edge} 0
+ {sd+9*tick} 0 {sd+9*tick+edge} {vdd} {sd+15*tick} {vdd} {sd+15*tick+edge} 0
+ {se+9*tick} 0 {se+9*tick+edge} {vdd} {se+15*tick} {vdd} {se+15*tick+edge} 0)

* C1 samples in a, c (weight 0) and e, resets in d, dumps in b and f
Vs1 s1 0 pwl(0 {vdd} {sa+15*tick} {vdd} {sa+15*tick+edge} 0
+ {sc} 0 {sc+edge} {vdd} {sc+15*tick} {vdd} {sc+15*tick+edge} 0
+ {se} 0 {se+edge} {vdd} {se+15*tick} {vdd} {se+15*tick+edge} 0)
Vt1 t1 0 pwl(0 {vdd} {sa+14*tick} {vdd} {sa+14*tick+edge} 0
+ {sc} 0 {sc+edge} {vdd} {sc+14*tick} {vdd} {sc+14*tick+edge} 0
+ {sd} 0 {sd+edge} {vdd} {sd+15*tick} {vdd} {sd+15*tick+edge} 0
+ {se} 0 {se+edge} {vdd} {se+14*tick} {vdd} {se+14*tick+edge} 0)
Vd1 d1 0 pwl(0 0 {sb} 0 {sb+edge} {vdd} {sb+15*tick} {vdd} {sb+15*tick+edge} 0
+ {sf} 0 {sf+edge} {vdd} {sf+15*tick} {vdd} {sf+15*tick+edge} 0)
Vb1 b1 0 pwl(0 0 {sb} 0 {sb+edge} {vdd} {sb+15*tick} {vdd} {sb+15*tick+edge} 0
+ {sd} 0 {sd+edge} {vdd} {sd+15*tick} {vdd} {sd+15*tick+edge} 0
+ {sf} 0 {sf+edge} {vdd} {sf+15*tick} {vdd} {sf+15*tick+edge} 0)

* C2 resets in a, samples positive in b and negative in d, dumps in c and e
Vs2p s2p 0 pwl(0 0 {sb} 0 {sb+edge} {vdd} {sb+15*tick} {vdd} {sb+15*tick+edge} 0)
Vs2n s2n 0 pwl(0 0 {sd} 0 {sd+edge} {vdd} {sd+15*tick} {vdd} {sd+15*tick+edge} 0)
Vt2 t2 0 pwl(0 {vdd} {sb+14*tick} {vdd} {sb+14*tick+edge} 0
+ {sd} 0 {sd+edge} {vdd} {sd+14*tick} {vdd} {sd+14*tick+edge} 0
+ {sf} 0 {sf+edge} {vdd} {sf+14*tick} {vdd} {sf+14*tick+edge} 0)
Vd2 d2 0 pwl(0 0 {sc} 0 {sc+edge} {vdd} {sc+15*tick} {vdd} {sc+15*tick+edge} 0
+ {se} 0 {se+edge} {vdd} {se+15*tick} {vdd} {se+15*tick+edge} 0)
Vb2 b2 0 pwl(0 {vdd} {sa+15*tick} {vdd} {sa+15*tick+edge} 0
+ {sc} 0 {sc+edge} {vdd} {sc+15*tick} {vdd} {sc+15*tick+edge} 0
+ {se} 0 {se+edge} {vdd} {se+15*tick} {vdd} {se+15*tick+edge} 0)

* complements
Brstb rstb 0 v={vdd}-v(rst)
Bdcib dcib 0 v={vdd}-v(dci)
Bdcrb dcrb 0 v={vdd}-v(dcr)
Bs1b s1b 0 v={vdd}-v(s1)
Bb1b b1b 0 v={vdd}-v(b1)
Bs2pb s2pb 0 v={vdd}-v(s2p)
Bs2nb s2nb 0 v={vdd}-v(s2n)
Bb2b b2b 0 v={vdd}-v(b2)

* one channel: its mixer, integrator and OTA, 1 pF next stage per output
xmix inp inn vcm vcmi sump sumn s1 s1b 0 vdd t1 d1 b1 b1b s2p s2pb s2n s2nb t2 d2 b2 b2b vdd 0 mixer_core
xint sump sumn outp outn vcm vcmi dci dcib dcr dcrb rst rstb vdd 0 integrator
xota sump sumn outp outn vcm vbp vbpc vbnc vbn dci dcib dcr dcrb rst rstb vdd 0 ota
XCLP outp 0 cap_cmim w=25.8e-6 l=25.8e-6
XCLN outn 0 cap_cmim w=25.8e-6 l=25.8e-6

.options method=gear reltol=1e-4
.csparam spike_start={sa} spike_slot={slot} spike_tick={tick} spike_vin={vin} tstop={sf+10*tick}
.control
save v(outp) v(outn)
* The areas are means over the record's points. Held to 2 ns, the step reads them within 0.5%
* of a run held to 0.2 ns, under ten parts in a million of gain against a spike of 0.19%,
* and a run costs a third of one held to 0.5 ns (design notes, Two more cuts).
tran 0.2n $&tstop 0 2n
wrdata spike.dat v(outp,outn)
let spike_start = spike_start
let spike_slot = spike_slot
let spike_tick = spike_tick
let spike_vin = spike_vin
print spike_start spike_slot spike_tick spike_vin
.endc
.end
