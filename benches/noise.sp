* cacsync noise: input-referred noise in a 1 kHz output band, estimated from .noise and folded kT/C
.param fs=800k cu=55f
.csparam fs={fs}

* supplies and reference
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Rref vdd iref 5Meg
xbias iref vbp vbpc vbnc vbn vcm vcmi vdd 0 bias

* input held at VCM through 1 kohm
Vin inx 0 {vdd/2}
Rinp inx inp 1k
Rinn inx inn 1k

* Phases at the end of a C1 dump, the instant that strands OTA noise on C1:
* C1 attached (D and B closed), C2 sampling (T and S closed), Cd in reset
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
Vdci dci 0 0
Vdcib dcib 0 {vdd}
Vdcr dcr 0 {vdd}
Vdcrb dcrb 0 0
Vrst rst 0 0
Vrstb rstb 0 {vdd}

* the mixer itself, with its exchanged-input switches held open
xmix inp inn vcm vcmi sump sumn s1 s1b 0 vdd t1 d1 b1 b1b s2 s2b 0 vdd t2 d2 b2 b2b vdd 0 mixer_core

* summing-node route to the integrator and OTA, as in the channel
XCWSUMP sump 0 cparasitic C=20f
XCWSUMN sumn 0 cparasitic C=20f

* integrator and OTA, 1 pF next stage per output
xint sump sumn outp outn vcm vcmi dci dcib dcr dcrb rst rstb vdd 0 integrator
xota sump sumn outp outn vcm vbp vbpc vbnc vbn dci dcib dcr dcrb rst rstb vdd 0 ota
XCLP outp 0 cap_cmim w=25.8e-6 l=25.8e-6
XCLN outn 0 cap_cmim w=25.8e-6 l=25.8e-6

* Switched capacitors that set DC levels, as resistors. They are noiseless because the
* kT/C term below counts their noise. On either channel C1 dumps in 2 slots of 8 and C2
* in 4 (two slots weigh zero), so the bank resistors are 1/(C fs) at a quarter and half rate.
Rdp sump adp {1/(8*cu*fs)} noisy=0
Edp adp outp vcmi vcm 1
Rdn sumn adn {1/(8*cu*fs)} noisy=0
Edn adn outn vcmi vcm 1
R1p sump refp {4/(17*cu*fs)} noisy=0
R1n sumn vcmi {4/(17*cu*fs)} noisy=0
R2p sump refp {2/(12*cu*fs)} noisy=0
R2n sumn vcmi {2/(12*cu*fs)} noisy=0
Rsp outp asp {1/(2*cu*fs)} noisy=0
Esp asp xota.cs vcm vbn 1
Rsn outn asn {1/(2*cu*fs)} noisy=0
Esn asn xota.cs vcm vbn 1

* .noise wants an input source; we refer to the detector input through G0 ourselves
Vref refp vcmi dc 0 ac 1

* unit capacitor and temperature at this corner
Vunit unit 0 dc 0 ac 1
XCU unit 0 cap_cmim w=6.0e-6 l=6.0e-6
Btemp kelvins 0 v=temper+273.15

.control
set failed = 0

* operating point: the loop must hold its summing nodes at VCMI and outputs at VCM
op
let tk = v(kelvins)
let cm_error = (v(outp) + v(outn))/2 - v(vcm)
let out_offset = v(outp) - v(outn)
let sum_error = (v(sump) + v(sumn))/2 - v(vcmi)
if abs(cm_error) < 50m and abs(out_offset) < 50m and abs(sum_error) < 50m
else
  echo "Error: loop not at its operating point"
  set failed = 1
end

ac lin 1 100k 100k
let cunit = abs(imag(i(vunit)))/(2*pi*100k)
if cunit > 40f and cunit < 70f
else
  echo "Error: unit capacitor not measured"
  set failed = 1
end

* every OTA device, by the name of its noise vector
set devices = ( xm0.nsg13_hv_pmos xm1.nsg13_hv_pmos xm2.nsg13_hv_pmos
+ xm3.nsg13_hv_nmos xm4.nsg13_hv_nmos xm5.nsg13_hv_pmos xm6.nsg13_hv_pmos
+ xm7.nsg13_hv_pmos xm8.nsg13_hv_pmos xm9.nsg13_hv_nmos xm10.nsg13_hv_nmos
+ xm11.nsg13_hv_nmos xm12.nsg13_hv_nmos xr1.nr1 xr2.nr1
+ xm13n.nsg13_hv_nmos xm13p.nsg13_hv_pmos xm14n.nsg13_hv_nmos xm14p.nsg13_hv_pmos
+ xm15.nsg13_hv_nmos xm16.nsg13_hv_nmos xm17n.nsg13_hv_nmos xm17p.nsg13_hv_pmos
+ xm18n.nsg13_hv_nmos xm18p.nsg13_hv_pmos xm19.nsg13_hv_nmos xm20.nsg13_hv_nmos
+ xm21.nsg13_hv_nmos xm22.nsg13_hv_nmos xm23.nsg13_hv_nmos )

* in band at the output, 0.1 Hz to 1 kHz: OTA 1/f with a little of its white noise
noise v(outp,outn) vref dec 20 0.1 1k 1
setplot noise1
let spectrum = onoise_spectrum^2
let n = length(frequency)
let inband = sqrt(mean((spectrum[1,n-1] + spectrum[0,n-2])/2*(frequency[1,n-1] - frequency[0,n-2]))*(n - 1))
let ota = 0*spectrum
foreach device $devices
  let ota = ota + onoise_n.xota.{$device}^2
end
if ota[0] > 0.99*spectrum[0]
else
  echo "Error: the listed OTA devices miss part of the in-band noise"
  set failed = 1
end

* OTA noise on the top plate of C1, which the dump switch strands there when it opens.
* The switches' own share is the dump-phase kT/C below. We start at fs/2 because the
* in-band run already holds the unfolded part, and stop at 10 GHz, which overstates what
* a switch edge can sample.
noise v(xmix.top1p,xmix.top1n) vref dec 20 400k 10g 1
setplot noise3
let ota = 0*frequency
foreach device $devices
  let ota = ota + onoise_n.xota.{$device}^2
end
let n = length(frequency)
let wideband = mean((ota[1,n-1] + ota[0,n-2])/2*(frequency[1,n-1] - frequency[0,n-2]))*(n - 1)

if noise1.inband > 0 and wideband > 0 and op1.tk > 200 and ac1.cunit > 0
else
  echo "Error: a noise analysis failed"
  set failed = 1
end
if $failed > 0
  echo "Error: no figures printed"
  quit 1
end

* Each slot adds a white differential charge error q to the integrator state, whose gain
* at low frequency is 1/Cd, so the output sees 2 var(q)/(fs Cd^2) per Hz. The band is that
* of the damped integrator (a = Cf/(Cf+Cd)) from 0.1 Hz to 1 kHz, and the output over G0
* is the input amplitude.
let cunit = ac1.cunit
let g0 = (34 + 24*sqrt(2))/64
let cd = 8*cunit
let a = 47/55
let grid = 0.1 + vector(10000)*(1000 - 0.1)/9999
let band = mean((1 - a)^2/(1 - 2*a*cos(2*pi*grid/fs) + a^2))*(1000 - 0.1)
let scale = 1e6*sqrt(2/fs*band)/(cd*g0)

* kT/C: both sides, each capacitor twice per use (leaving its source and leaving the
* summing node). A slot dumps 10.25 units on average (2 x 17 + 4 x 12 over 8 slots),
* and Cd (8 units) is reset and put back in every slot.
let ktc_uv = scale*sqrt(2*2*(10.25 + 8)*cunit*boltz*op1.tk)

* OTA white noise stranded on the bank as it leaves, with mean C^2 = (2 x 17^2 + 4 x 12^2)/8
* units^2. Cd leaving at tick 8 strands Cd/(Cf+Cd) times as much again.
let ota_white_uv = scale*sqrt(144.25*cunit^2*wideband*(1 + (8/55)^2))

let ota_flicker_uv = 1e6*noise1.inband/g0
let vin_rms_uv = sqrt(ktc_uv^2 + ota_white_uv^2 + ota_flicker_uv^2)
print vin_rms_uv ktc_uv ota_white_uv ota_flicker_uv
.endc
.end
