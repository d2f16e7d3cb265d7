OTA differential and common-mode loop gain in the integrator, every feedback configuration
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../build/xschem/ota.spice
.include ../build/xschem/integrator.spice
.include ../build/xschem/bias.spice
.include ../build/xschem/mixer_core.spice

.param fs=800k cu=55f

* supplies and reference
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Rref vdd iref 5Meg
xbias iref vbp vbpc vbnc vbn vcm vcmi vdd 0 bias

* input held at VCM through 1 kohm
Vin inx 0 {vdd/2}
Rinp inx inp 1k
Rinn inx inn 1k

* static phase levels, set for each configuration below
Vt1 t1 0 0
Vs1 s1 0 0
Vs1b s1b 0 {vdd}
Vd1 d1 0 {vdd}
Vb1 b1 0 {vdd}
Vb1b b1b 0 0
Vt2 t2 0 {vdd}
Vs2 s2 0 {vdd}
Vs2b s2b 0 0
Vd2 d2 0 0
Vb2 b2 0 0
Vb2b b2b 0 {vdd}
Vdci dci 0 {vdd}
Vdcib dcib 0 0
Vdcr dcr 0 0
Vdcrb dcrb 0 {vdd}
Vrst rst 0 0
Vrstb rstb 0 {vdd}
Vlink link 0 {vdd}

* the mixer itself, with its exchanged-input switches held open
xmix inp inn vcm vcmi sump sumn s1 s1b 0 vdd t1 d1 b1 b1b s2 s2b 0 vdd t2 d2 b2 b2b vdd 0 mixer_core

* integrator and OTA, 1 pF next stage per output; the OTA inputs are gp/gn
xint sump sumn outp outn vcm vcmi dci dcib dcr dcrb rst rstb vdd 0 integrator
xota gp gn outp outn vcm vbp vbpc vbnc vbn dci dcib dcr dcrb rst link vdd 0 ota
XCLP outp 0 cap_cmim w=25.8e-6 l=25.8e-6
XCLN outn 0 cap_cmim w=25.8e-6 l=25.8e-6

* Switched capacitors that set DC levels, as their 1/(C fs) resistors. Each keeps the
* voltage its capacitor is refreshed to, so the operating point is the clocked one.
Rdp sump adp {1/(8*cu*fs)}
Edp adp outp vcmi vcm 1
Rdn sumn adn {1/(8*cu*fs)}
Edn adn outn vcmi vcm 1
Rbp sump vcmi {1/(17*cu*fs)}
Rbn sumn vcmi {1/(17*cu*fs)}
Rsp outp asp {1/(2*cu*fs)}
Esp asp xota.cs vcm vbn 1
Rsn outn asn {1/(2*cu*fs)}
Esn asn xota.cs vcm vbn 1

* differential break at the OTA inputs; Crp/Crn stand in for the OTA input capacitance
Ldp sump gp 1e12
Ldn sumn gn 1e12
Vidp injdp 0 dc 0 ac 0.5
Cidp injdp xdp 1
Vmdp xdp gp 0
Vidn injdn 0 dc 0 ac -0.5
Cidn injdn xdn 1
Vmdn xdn gn 0
Crp sump 0 1e-20
Crn sumn 0 1e-20

* common-mode break between the CMFB sense node and the sink gates, opened by holding the OTA's RST and
* RSTB both low (link); Crc stands in for the sink gate capacitance
Lc xota.cs xota.cg 1e12
Vic injc 0 dc 0 ac 1
Cic injc xc 1
Vmc xc xota.cg 0
Crc xota.cs 0 1e-20

.options method=gear reltol=1e-4
.control
op
let level = v(vdd)
set vddlevel = $&level
let r1 = 1/(17*55f*800k)
set bank1r = $&r1
let r2 = 1/(12*55f*800k)
set bank2r = $&r2

foreach bank 1 2 0
  foreach cd 1 0

* bank attached (D and B closed) while the other samples (T and S closed);
* with no bank attached, bank 1 is held in reset (T and B closed)
    if $bank = 1
      set name = c1_
      alter vt1 dc = 0
      alter vs1 dc = 0
      alter vs1b dc = $vddlevel
      alter vd1 dc = $vddlevel
      alter vb1 dc = $vddlevel
      alter vb1b dc = 0
      alter vt2 dc = $vddlevel
      alter vs2 dc = $vddlevel
      alter vs2b dc = 0
      alter vd2 dc = 0
      alter vb2 dc = 0
      alter vb2b dc = $vddlevel
      alter rbp = $bank1r
      alter rbn = $bank1r
    end
    if $bank = 2
      set name = c2_
      alter vt1 dc = $vddlevel
      alter vs1 dc = $vddlevel
      alter vs1b dc = 0
      alter vd1 dc = 0
      alter vb1 dc = 0
      alter vb1b dc = $vddlevel
      alter vt2 dc = 0
      alter vs2 dc = 0
      alter vs2b dc = $vddlevel
      alter vd2 dc = $vddlevel
      alter vb2 dc = $vddlevel
      alter vb2b dc = 0
      alter rbp = $bank2r
      alter rbn = $bank2r
    end
    if $bank = 0
      set name = none_
      alter vt1 dc = $vddlevel
      alter vs1 dc = 0
      alter vs1b dc = $vddlevel
      alter vd1 dc = 0
      alter vb1 dc = $vddlevel
      alter vb1b dc = 0
      alter vt2 dc = $vddlevel
      alter vs2 dc = $vddlevel
      alter vs2b dc = 0
      alter vd2 dc = 0
      alter vb2 dc = 0
      alter vb2b dc = $vddlevel
      alter rbp = 1e15
      alter rbn = 1e15
    end

* Cd across Cf (DCI, CMFB samples) or in reset (DCR, CMFB refreshes)
    if $cd = 1
      set cdname = cdin
      alter vdci dc = $vddlevel
      alter vdcib dc = 0
      alter vdcr dc = 0
      alter vdcrb dc = $vddlevel
    else
      set cdname = cdout
      alter vdci dc = 0
      alter vdcib dc = $vddlevel
      alter vdcr dc = $vddlevel
      alter vdcrb dc = 0
    end

* differential loop: first the OTA input capacitance at 1 MHz, then the loop with it in place
    alter vlink dc = $vddlevel
    alter lc = 1e-9
    alter cic = 1e-20
    alter crc = 1e-20
    alter ldp = 1e12
    alter ldn = 1e12
    alter cidp = 1
    alter cidn = 1
    alter crp = 1e-20
    alter crn = 1e-20
    ac dec 20 10 1g
    let cin = imag(i(vmdp)/v(gp))/(2*pi*real(frequency))
    let cinput = cin[100]
    alter crp = $&cinput
    alter crn = $&cinput
    ac dec 20 10 1g
    let tdiff = -v(sump,sumn)/v(gp,gn)
    wrdata loop_diff_{$name}{$cdname}.dat tdiff

* common-mode loop: the sink gate capacitance, then the loop with it in place
    alter ldp = 1e-9
    alter ldn = 1e-9
    alter cidp = 1e-20
    alter cidn = 1e-20
    alter crp = 1e-20
    alter crn = 1e-20
    alter vlink dc = 0
    alter lc = 1e12
    alter cic = 1
    ac dec 20 10 1g
    let cgate = imag(i(vmc)/v(xota.cg))/(2*pi*real(frequency))
    let csink = cgate[100]
    alter crc = $&csink
    ac dec 20 10 1g
    let tcm = -v(xota.cs)/v(xota.cg)
    wrdata loop_cm_{$name}{$cdname}.dat tcm
  end
end
.endc
.end
