* clkdrv: power-up with DVDD absent, edge delays into the B-line load, flip margin

* timing
.param ramp=1u logic={ramp+0.5u} first={logic+0.3u} half=40n
.param stair={first+2*half} step=20n slew=0.2n
.csparam vdd_level={vdd}
.csparam dvdd_level={dvdd}
.csparam ramp_end={ramp}
.csparam logic_start={logic}
.csparam first_edge={first}
.csparam half_period={half}
.csparam stair_start={stair}
.csparam stair_step={step}

* supplies
Vvdd vdd 0 pwl(0 0 {ramp} {vdd})
Vdvdd dvdd 0 pwl(0 0 {logic} 0 {logic+100n} {dvdd})

* The loads and their bias have their own VDD, so that Vvdd carries the driver's current alone.
Vvddload vddload 0 pwl(0 0 {ramp} {vdd})
Vvcm vcm 0 pwl(0 0 {ramp} {vdd/2})
Vvcmi vcmi 0 pwl(0 0 {ramp} {vdd/3})

* sequencer output through 1k
* Step n moves both levels n*2.5% of DVDD inside the rails.
Vsource source 0 pwl(
+ 0 0 {first} 0 {first+slew} {dvdd} {first+half} {dvdd} {first+half+slew} 0
+ {stair} 0 {stair+slew} {0.975*dvdd} {stair+1*step} {0.975*dvdd} {stair+1*step+slew} {0.025*dvdd}
+ {stair+2*step} {0.025*dvdd} {stair+2*step+slew} {0.950*dvdd} {stair+3*step} {0.950*dvdd} {stair+3*step+slew} {0.050*dvdd}
+ {stair+4*step} {0.050*dvdd} {stair+4*step+slew} {0.925*dvdd} {stair+5*step} {0.925*dvdd} {stair+5*step+slew} {0.075*dvdd}
+ {stair+6*step} {0.075*dvdd} {stair+6*step+slew} {0.900*dvdd} {stair+7*step} {0.900*dvdd} {stair+7*step+slew} {0.100*dvdd}
+ {stair+8*step} {0.100*dvdd} {stair+8*step+slew} {0.875*dvdd} {stair+9*step} {0.875*dvdd} {stair+9*step+slew} {0.125*dvdd}
+ {stair+10*step} {0.125*dvdd} {stair+10*step+slew} {0.850*dvdd} {stair+11*step} {0.850*dvdd} {stair+11*step+slew} {0.150*dvdd}
+ {stair+12*step} {0.150*dvdd} {stair+12*step+slew} {0.825*dvdd} {stair+13*step} {0.825*dvdd} {stair+13*step+slew} {0.175*dvdd}
+ {stair+14*step} {0.175*dvdd} {stair+14*step+slew} {0.800*dvdd} {stair+15*step} {0.800*dvdd} {stair+15*step+slew} {0.200*dvdd}
+ {stair+16*step} {0.200*dvdd} {stair+16*step+slew} {0.775*dvdd} {stair+17*step} {0.775*dvdd} {stair+17*step+slew} {0.225*dvdd}
+ {stair+18*step} {0.225*dvdd} {stair+18*step+slew} {0.750*dvdd} {stair+19*step} {0.750*dvdd} {stair+19*step+slew} {0.250*dvdd}
+ {stair+20*step} {0.250*dvdd} {stair+20*step+slew} {0.725*dvdd} {stair+21*step} {0.725*dvdd} {stair+21*step+slew} {0.275*dvdd}
+ {stair+22*step} {0.275*dvdd} {stair+22*step+slew} {0.700*dvdd} {stair+23*step} {0.700*dvdd} {stair+23*step+slew} {0.300*dvdd}
+ {stair+24*step} {0.300*dvdd} {stair+24*step+slew} {0.675*dvdd} {stair+25*step} {0.675*dvdd} {stair+25*step+slew} {0.325*dvdd}
+ {stair+26*step} {0.325*dvdd} {stair+26*step+slew} {0.650*dvdd} {stair+27*step} {0.650*dvdd} {stair+27*step+slew} {0.350*dvdd}
+ {stair+28*step} {0.350*dvdd} {stair+28*step+slew} {0.625*dvdd} {stair+29*step} {0.625*dvdd} {stair+29*step+slew} {0.375*dvdd}
+ {stair+30*step} {0.375*dvdd} {stair+30*step+slew} {0.600*dvdd} {stair+31*step} {0.600*dvdd} {stair+31*step+slew} {0.400*dvdd})
Rsource source a 1k

* driver on a B line: two mixer_cores and wire
Xdriver a y yb dvdd vdd 0 clkdrv
XWY y 0 cparasitic c=100f
XWYB yb 0 cparasitic c=100f
Xcore1 vcm vcm vcm vcmi vcmi vcmi 0 vddload 0 vddload vddload 0 y yb 0 vddload 0 vddload vddload 0 0 vddload vddload 0 mixer_core
Xcore2 vcm vcm vcm vcmi vcmi vcmi 0 vddload 0 vddload vddload 0 y yb 0 vddload 0 vddload vddload 0 0 vddload vddload 0 mixer_core

.control
save v(a) v(y) v(yb) i(vvdd)

* The time step is held to 4 ns at most, so that each 10 ns current window has samples in it.
let stop = stair_start + 32*stair_step
tran 0.1n $&stop 0 4n

let failures = 0
let output_mid = vdd_level/2
let input_mid = dvdd_level/2

* power-up with DVDD absent
let y_powerup_peak = -99
let yb_powerup_low = -99
meas tran y_powerup_peak max v(y) from=0 to=$&logic_start
meas tran yb_powerup_low min v(yb) from=$&ramp_end to=$&logic_start
if y_powerup_peak = -99 or yb_powerup_low = -99
  echo "Error: power-up measurement failed"
  let failures = failures + 1
end

* delays from A at mid-swing to the outputs at VDD/2
let t_from = first_edge - 1e-9
let y_rise = -1
let y_fall = -1
let yb_fall = -1
let yb_rise = -1
meas tran y_rise trig v(a) val=$&input_mid td=$&t_from rise=1 targ v(y) val=$&output_mid td=$&t_from rise=1
meas tran y_fall trig v(a) val=$&input_mid td=$&t_from fall=1 targ v(y) val=$&output_mid td=$&t_from fall=1
meas tran yb_fall trig v(a) val=$&input_mid td=$&t_from rise=1 targ v(yb) val=$&output_mid td=$&t_from fall=1
meas tran yb_rise trig v(a) val=$&input_mid td=$&t_from fall=1 targ v(yb) val=$&output_mid td=$&t_from rise=1
if y_rise <= 0 or y_fall <= 0 or yb_fall <= 0 or yb_rise <= 0
  echo "Error: edge delay measurement failed"
  let failures = failures + 1
end
if y_rise >= half_period or y_fall >= half_period or yb_fall >= half_period or yb_rise >= half_period
  echo "Error: an output missed the full-swing pulse"
  let failures = failures + 1
end

* static current over 10 ns at the end of each level
let high_from = first_edge + half_period - 11e-9
let high_to = first_edge + half_period - 1e-9
let low_from = first_edge + 2*half_period - 11e-9
let low_to = first_edge + 2*half_period - 1e-9
let idd_high = 1
let idd_low = 1
meas tran idd_high avg i(vvdd) from=$&high_from to=$&high_to
meas tran idd_low avg i(vvdd) from=$&low_from to=$&low_to
if idd_high = 1 or idd_low = 1
  echo "Error: static current measurement failed"
  let failures = failures + 1
end

* flip margin: Y and YB sampled just before each staircase edge
let margin = 0
let passing = 1
let n = 1
while n <= 16
  let t_high = stair_start + (2*n - 1)*stair_step - 0.5e-9
  let t_low = stair_start + 2*n*stair_step - 0.5e-9
  let y_before_fall = -99
  let yb_before_fall = -99
  let y_before_rise = -99
  let yb_before_rise = -99
  meas tran y_before_fall find v(y) at=$&t_high
  meas tran yb_before_fall find v(yb) at=$&t_high
  meas tran y_before_rise find v(y) at=$&t_low
  meas tran yb_before_rise find v(yb) at=$&t_low
  if y_before_fall = -99 or yb_before_fall = -99 or y_before_rise = -99 or yb_before_rise = -99
    echo "Error: staircase measurement failed"
    let failures = failures + 1
  end
  if y_before_fall < output_mid or yb_before_fall > output_mid or y_before_rise > output_mid or yb_before_rise < output_mid
    let passing = 0
  end
  if passing = 1
    let margin = 2.5*n
  end
  let n = n + 1
end

if failures > 0
  echo "Error: $&failures measurement groups failed, no figures printed"
  quit 1
end

let rise_ns = y_rise*1e9
let fall_ns = y_fall*1e9
let yb_fall_ns = yb_fall*1e9
let yb_rise_ns = yb_rise*1e9
compose delays values $&rise_ns $&fall_ns $&yb_rise_ns $&yb_fall_ns
let delay_ns = vecmax(delays)
compose idd_levels values $&idd_high $&idd_low
let idd_static_na = vecmax(abs(idd_levels))*1e9
let powerup_y_v = y_powerup_peak
let powerup_yb_v = yb_powerup_low
let flip_margin_pct = margin
print rise_ns fall_ns yb_rise_ns yb_fall_ns delay_ns
print powerup_y_v powerup_yb_v idd_static_na flip_margin_pct
.endc
.end
