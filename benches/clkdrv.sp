* clkdrv: edge delays into B-line loads and power-up with DVDD absent
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../build/xschem/clkdrv.spice
.include ../build/xschem/mixer_core.spice
.options method=gear reltol=1e-4

* supplies and bias
Vvdd vdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Vvcm vcm 0 {vdd/2}
Vvcmi vcmi 0 {vdd/3}

* sequencer output: 0.2 ns edges through 1k
Vclock clock 0 pulse(0 {dvdd} 5n 0.2n 0.2n 40n 80n)
Rclock1 clock a1 1k
Rclock2 clock a2 1k

* B1 and B2 drivers, each loading two mixer_cores
Xdrive1 a1 y1 yb1 dvdd vdd 0 clkdrv
Xdrive2 a2 y2 yb2 dvdd vdd 0 clkdrv
XWY1 y1 0 cparasitic c=100f
XWYB1 yb1 0 cparasitic c=100f
XWY2 y2 0 cparasitic c=100f
XWYB2 yb2 0 cparasitic c=100f
Xcore1 vcm vcm vcm vcmi vcmi vcmi 0 vdd 0 vdd vdd 0 y1 yb1 0 vdd 0 vdd vdd 0 y2 yb2 vdd 0 mixer_core
Xcore2 vcm vcm vcm vcmi vcmi vcmi 0 vdd 0 vdd vdd 0 y1 yb1 0 vdd 0 vdd vdd 0 y2 yb2 vdd 0 mixer_core

* power-up: DVDD and A held at 0 while VDD ramps
Vramp vramp 0 pwl(0 0 10u {vdd})
Rquiet quiet 0 1k
Xpower quiet ypower ybpower 0 vramp 0 clkdrv
XWYP ypower 0 cparasitic c=150f
XWYBP ybpower 0 cparasitic c=150f

.control
set failures = 0

* edges
tran 2p 90n
meas tran vsupply find v(vdd) at=1n
meas tran vlogic find v(dvdd) at=1n
let ymid = vsupply/2
let amid = vlogic/2
let rise_delay = -1
let fall_delay = -1
let yb_fall = -1
let yb_rise = -1
let fall_delay2 = -1
meas tran rise_delay trig v(a1) val=$&amid rise=1 targ v(y1) val=$&ymid rise=1
meas tran fall_delay trig v(a1) val=$&amid fall=1 targ v(y1) val=$&ymid fall=1
meas tran yb_fall trig v(a1) val=$&amid rise=1 targ v(yb1) val=$&ymid fall=1
meas tran yb_rise trig v(a1) val=$&amid fall=1 targ v(yb1) val=$&ymid rise=1
meas tran fall_delay2 trig v(a2) val=$&amid fall=1 targ v(y2) val=$&ymid fall=1
meas tran idd_high avg i(Vvdd) from=35n to=44n
meas tran idd_low avg i(Vvdd) from=75n to=84n
meas tran cycle_charge integ i(Vvdd) from=4n to=84n
if rise_delay < 0 or fall_delay < 0 or yb_fall < 0 or yb_rise < 0 or fall_delay2 < 0
  echo "an edge measurement failed"
  set failures = 1
end
let rise_delay_ns = rise_delay*1e9
let fall_delay_ns = fall_delay*1e9
let yb_fall_ns = yb_fall*1e9
let yb_rise_ns = yb_rise*1e9
let fall_delay_c2_ns = fall_delay2*1e9
let load_skew_ns = fall_delay_ns - fall_delay_c2_ns
let idd_static_na = max(abs(idd_high), abs(idd_low))*1e9

* one full cycle per 1.25 us slot, more often than any line toggles
let idd_per_line_ua = abs(cycle_charge)/2*800e3*1e6
print rise_delay_ns fall_delay_ns yb_fall_ns yb_rise_ns fall_delay_c2_ns load_skew_ns idd_static_na idd_per_line_ua

* power-up
tran 5n 11u
let powerup_y = -99
let powerup_yb = -99
meas tran powerup_y find v(ypower) at=11u
meas tran powerup_yb find v(ybpower) at=11u
if powerup_y < -90 or powerup_yb < -90
  echo "a power-up measurement failed"
  set failures = 1
end
let powerup_y_v = powerup_y
let powerup_yb_v = powerup_yb
print powerup_y_v powerup_yb_v

let meas_failures = $failures
print meas_failures
.endc
.end
