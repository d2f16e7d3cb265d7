* cacsync model parameters: OTA gain against output, Cf and Cd, input lag of the sampling banks
.param cu=55f fs=800k k_servo=1

* supplies and reference
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Rref vdd iref 5Meg
xbias iref vbp vbpc vbnc vbn vcm vcmi vdd 0 bias
Btemp kelvins 0 v=temper+273.15

* OTA gain: a servo holds the differential output at vt and the summing nodes show -vout/A
* plus the offset. The OTA has only its 1 pF loads, as at the end of a dump. The CMFB's
* control node is driven from the output common mode directly. The resistor equivalent of
* the noise bench would load the outputs differentially with 22 Mohm, which the switched
* capacitors never do to the summing node's charge, and read the gain four times too low.
Vt vt 0 0
Bsp sump vcmi v=0.5*{k_servo}*(v(outp) - v(outn) - v(vt))
Bsn sumn vcmi v=-0.5*{k_servo}*(v(outp) - v(outn) - v(vt))
xota sump sumn outp outn vcm vbp vbpc vbnc vbn 0 vdd vdd 0 0 vdd vdd 0 ota
XCLP outp 0 cap_cmim w=25.8e-6 l=25.8e-6
XCLN outn 0 cap_cmim w=25.8e-6 l=25.8e-6
Bcs xota.cs 0 v=(v(outp) + v(outn))/2 - v(vcm) + v(vbn)

* Cf with Cd across it (DCI closed), and Cf alone (Cd in reset), from the output side at AC.
* The outputs are driven differentially so that no AC current returns through the bias
* cell's VCM and VCMI, which would move them by millivolts and read Cf and Cd 0.04% low.
xinta fsa fna oa ona vcm vcmi vdd 0 0 vdd 0 vdd vdd 0 integrator
Vfsa fsa vcmi 0
Vfna fna vcmi 0
Voa oa vcm dc 0 ac 0.5
Vona ona vcm dc 0 ac 0.5 180
xintb fsb fnb ob onb vcm vcmi 0 vdd vdd 0 0 vdd vdd 0 integrator
Vfsb fsb vcmi 0
Vfnb fnb vcmi 0
Vob ob vcm dc 0 ac 0.5
Vonb onb vcm dc 0 ac 0.5 180

* Input of both channels' sampling banks from a 1 kohm leg a side: C1 sampling (even slots)
* and C2 sampling (odd slots), the other bank dumping into summing nodes held at VCMI
Vs1 s1 vcm dc 0 ac 0.5
Vs1n s1n vcm dc 0 ac -0.5
Rs1p s1 in1p 1k
Rs1n s1n in1n 1k
xmix1i in1p in1n vcm vcmi vcmi vcmi vdd 0 0 vdd vdd 0 0 vdd 0 vdd 0 vdd 0 vdd vdd 0 vdd 0 mixer_core
xmix1q in1p in1n vcm vcmi vcmi vcmi vdd 0 0 vdd vdd 0 0 vdd 0 vdd 0 vdd 0 vdd vdd 0 vdd 0 mixer_core
Vs2 s2 vcm dc 0 ac 0.5
Vs2n s2n vcm dc 0 ac -0.5
Rs2p s2 in2p 1k
Rs2n s2n in2n 1k
xmix2i in2p in2n vcm vcmi vcmi vcmi 0 vdd 0 vdd 0 vdd vdd 0 vdd 0 0 vdd vdd 0 0 vdd vdd 0 mixer_core
xmix2q in2p in2n vcm vcmi vcmi vcmi 0 vdd 0 vdd 0 vdd vdd 0 vdd 0 0 vdd vdd 0 0 vdd vdd 0 mixer_core

.options reltol=1e-6 vntol=1e-9
.csparam fin=100k

.control
set failed = 0
op
let tk = v(kelvins)
let cm_error = (v(outp) + v(outn))/2 - v(vcm)
if abs(cm_error) > 50m
  echo "Error: OTA common mode $&cm_error V off VCM"
  set failed = 1
end

* gain rows over the output range, written as "vout vsum"
dc Vt -1.6 1.6 0.1
let vout = v(outp) - v(outn)
let vsum = v(sump) - v(sumn)
wrdata gain.dat vout vsum

* capacitors at 10 kHz, the sampling input at the LO frequency
ac lin 1 10k 10k
let c_with_cd = abs(imag(i(vfsa) - i(vfna)))/(2*pi*10k)
let c_alone = abs(imag(i(vfsb) - i(vfnb)))/(2*pi*10k)
ac lin 1 $&fin $&fin
let z1 = (v(in1p) - v(in1n))/((i(vs1n) - i(vs1))/2)
let z2 = (v(in2p) - v(in2n))/((i(vs2n) - i(vs2))/2)
let c1_input = -1/(2*pi*fin*imag(z1))
let c2_input = -1/(2*pi*fin*imag(z2))
let lag1 = (2k + real(z1))*c1_input
let lag2 = (2k + real(z2))*c2_input

let c_alone = ac1.c_alone
let c_with_cd = ac1.c_with_cd
let tk = op1.tk
if c_alone > 1p and c_with_cd > c_alone and lag1 > 0 and lag2 > 0 and tk > 200
else
  echo "Error: a model parameter was not measured"
  set failed = 1
end
if $failed > 0
  quit 1
end
let cf = c_alone
let cd = c_with_cd - c_alone
print tk cf cd lag1 lag2 c1_input c2_input
.endc
.end
