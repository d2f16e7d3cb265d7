* clock drivers: power-up with DVDD absent, edge delays into line loads, flip margin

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

* supplies, one VDD source per driver so that each carries that driver's current alone
Vvdd_full vdd_full 0 pwl(0 0 {ramp} {vdd})
Vvdd_c2 vdd_c2 0 pwl(0 0 {ramp} {vdd})
Vvdd_single vdd_single 0 pwl(0 0 {ramp} {vdd})
Vvdd_single_c2 vdd_single_c2 0 pwl(0 0 {ramp} {vdd})
Vdvdd dvdd 0 pwl(0 0 {logic} 0 {logic+100n} {dvdd})

* loads and their bias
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
Rfull source a_full 1k
Rc2 source a_c2 1k
Rsingle source a_single 1k
Rsingle_c2 source a_single_c2 1k

* drivers
Xfull a_full y_full yb_full dvdd vdd_full 0 clkdrv
Xc2 a_c2 y_c2 yb_c2 dvdd vdd_c2 0 clkdrv_c2
Xsingle a_single y_single dvdd vdd_single 0 clkdrv_single
Xsingle_c2 a_single_c2 y_single_c2 dvdd vdd_single_c2 0 clkdrv_single_c2

* Each driver sees the heaviest line that it drives at the top level, a B line for the
* drivers with a complement and a T line for the others, with 100 fF of wire on every output.
XWfull y_full 0 cparasitic c=100f
XWfullb yb_full 0 cparasitic c=100f
XWc2 y_c2 0 cparasitic c=100f
XWc2b yb_c2 0 cparasitic c=100f
XWsingle y_single 0 cparasitic c=100f
XWsingle_c2 y_single_c2 0 cparasitic c=100f
Xcore1 vcm vcm vcm vcmi vcmi vcmi 0 vddload 0 vddload y_single 0 y_full yb_full 0 vddload 0 vddload y_single_c2 0 y_c2 yb_c2 vddload 0 mixer_core
Xcore2 vcm vcm vcm vcmi vcmi vcmi 0 vddload 0 vddload 0 0 y_full yb_full 0 vddload 0 vddload 0 0 y_c2 yb_c2 vddload 0 mixer_core

.control
save v(a_full) v(a_c2) v(a_single) v(a_single_c2)
save v(y_full) v(yb_full) v(y_c2) v(yb_c2) v(y_single) v(y_single_c2)
save i(vvdd_full) i(vvdd_c2) i(vvdd_single) i(vvdd_single_c2)

* The time step is held to 4 ns at most, so that each 10 ns current window has samples in it.
let stop = stair_start + 32*stair_step
tran 0.1n $&stop 0 4n

let failures = 0
let output_mid = vdd_level/2
let input_mid = dvdd_level/2
let t_from = first_edge - 1e-9
let high_from = first_edge + half_period - 11e-9
let high_to = first_edge + half_period - 1e-9
let low_from = first_edge + 2*half_period - 11e-9
let low_to = first_edge + 2*half_period - 1e-9
let delay_ns = 0
let flip_margin_pct = 100
let powerup_y_v = -99
let powerup_yb_v = 99
let idd_static_na = 0

* Y of every driver follows its input
foreach name full c2 single single_c2
  let peak = -99
  let rise = -1
  let fall = -1
  meas tran peak max v(y_$name) from=0 to=$&logic_start
  meas tran rise trig v(a_$name) val=$&input_mid td=$&t_from rise=1 targ v(y_$name) val=$&output_mid td=$&t_from rise=1
  meas tran fall trig v(a_$name) val=$&input_mid td=$&t_from fall=1 targ v(y_$name) val=$&output_mid td=$&t_from fall=1
  if peak = -99 or rise <= 0 or fall <= 0
    echo "Error: power-up or edge measurement of y_$name failed"
    let failures = failures + 1
  end
  if rise >= half_period or fall >= half_period
    echo "Error: y_$name missed the full-swing pulse"
    let failures = failures + 1
  end

  * flip margin: Y sampled just before each staircase edge
  let margin = 0
  let passing = 1
  let n = 1
  while n <= 16
    let t_high = stair_start + (2*n - 1)*stair_step - 0.5e-9
    let t_low = stair_start + 2*n*stair_step - 0.5e-9
    let before_fall = -99
    let before_rise = -99
    meas tran before_fall find v(y_$name) at=$&t_high
    meas tran before_rise find v(y_$name) at=$&t_low
    if before_fall = -99 or before_rise = -99
      echo "Error: staircase measurement of y_$name failed"
      let failures = failures + 1
    end
    if before_fall < output_mid or before_rise > output_mid
      let passing = 0
    end
    if passing = 1
      let margin = 2.5*n
    end
    let n = n + 1
  end

  let y_rise_ns_$name = rise*1e9
  let y_fall_ns_$name = fall*1e9
  let y_margin_pct_$name = margin
  let y_powerup_v_$name = peak
  if rise*1e9 > delay_ns
    let delay_ns = rise*1e9
  end
  if fall*1e9 > delay_ns
    let delay_ns = fall*1e9
  end
  if margin < flip_margin_pct
    let flip_margin_pct = margin
  end
  if peak > powerup_y_v
    let powerup_y_v = peak
  end
end

* YB of the drivers that have one follows the inverse
foreach name full c2
  let low = 99
  let rise = -1
  let fall = -1
  meas tran low min v(yb_$name) from=$&ramp_end to=$&logic_start
  meas tran fall trig v(a_$name) val=$&input_mid td=$&t_from rise=1 targ v(yb_$name) val=$&output_mid td=$&t_from fall=1
  meas tran rise trig v(a_$name) val=$&input_mid td=$&t_from fall=1 targ v(yb_$name) val=$&output_mid td=$&t_from rise=1
  if low = 99 or rise <= 0 or fall <= 0
    echo "Error: power-up or edge measurement of yb_$name failed"
    let failures = failures + 1
  end
  if rise >= half_period or fall >= half_period
    echo "Error: yb_$name missed the full-swing pulse"
    let failures = failures + 1
  end

  let margin = 0
  let passing = 1
  let n = 1
  while n <= 16
    let t_high = stair_start + (2*n - 1)*stair_step - 0.5e-9
    let t_low = stair_start + 2*n*stair_step - 0.5e-9
    let before_fall = -99
    let before_rise = -99
    meas tran before_rise find v(yb_$name) at=$&t_high
    meas tran before_fall find v(yb_$name) at=$&t_low
    if before_fall = -99 or before_rise = -99
      echo "Error: staircase measurement of yb_$name failed"
      let failures = failures + 1
    end
    if before_fall < output_mid or before_rise > output_mid
      let passing = 0
    end
    if passing = 1
      let margin = 2.5*n
    end
    let n = n + 1
  end

  let yb_rise_ns_$name = rise*1e9
  let yb_fall_ns_$name = fall*1e9
  let yb_margin_pct_$name = margin
  let yb_powerup_v_$name = low
  if rise*1e9 > delay_ns
    let delay_ns = rise*1e9
  end
  if fall*1e9 > delay_ns
    let delay_ns = fall*1e9
  end
  if margin < flip_margin_pct
    let flip_margin_pct = margin
  end
  if low < powerup_yb_v
    let powerup_yb_v = low
  end
end

* static current over 10 ns at the end of each level
foreach name full c2 single single_c2
  let idd_high = 1
  let idd_low = 1
  meas tran idd_high avg i(vvdd_$name) from=$&high_from to=$&high_to
  meas tran idd_low avg i(vvdd_$name) from=$&low_from to=$&low_to
  if idd_high = 1 or idd_low = 1
    echo "Error: static current measurement of $name failed"
    let failures = failures + 1
  end
  compose idd_levels values $&idd_high $&idd_low
  let idd_na_$name = vecmax(abs(idd_levels))*1e9
  if idd_na_$name > idd_static_na
    let idd_static_na = idd_na_$name
  end
end

if failures > 0
  echo "Error: $&failures measurement groups failed, no figures printed"
  quit 1
end

print y_rise_ns_full y_fall_ns_full yb_rise_ns_full yb_fall_ns_full
print y_rise_ns_c2 y_fall_ns_c2 yb_rise_ns_c2 yb_fall_ns_c2
print y_rise_ns_single y_fall_ns_single y_rise_ns_single_c2 y_fall_ns_single_c2
print y_margin_pct_full yb_margin_pct_full y_margin_pct_c2 yb_margin_pct_c2 y_margin_pct_single y_margin_pct_single_c2
print y_powerup_v_full y_powerup_v_c2 y_powerup_v_single y_powerup_v_single_c2 yb_powerup_v_full yb_powerup_v_c2
print idd_na_full idd_na_c2 idd_na_single idd_na_single_c2
print delay_ns powerup_y_v powerup_yb_v idd_static_na flip_margin_pct
.endc
.end
