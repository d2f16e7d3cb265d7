* clock drivers: delay from a CLK edge to each bank's switch lines, C1 against C2

* timing
.param ramp=1u edge1={ramp+0.5u} edge2={edge1+100n} edge3={edge2+100n} edge4={edge3+100n}
.param stop={edge4+100n} seqdelay=0.2n slew=0.2n
.csparam vdd_level={vdd}
.csparam clk_fall={edge3}
.csparam clk_rise={edge4}
.csparam stop_time={stop}

* supplies
Vvdd vdd 0 pwl(0 0 {ramp} {vdd})
Vdvdd dvdd 0 pwl(0 0 {ramp} {dvdd})
Vvcm vcm 0 pwl(0 0 {ramp} {vdd/2})
Vvcmi vcmi 0 pwl(0 0 {ramp} {vdd/3})

* The sequencer's outputs switch 0.2 ns after the CLK edge, with 0.2 ns edges through 1k.
* The measured pair is the second fall and rise, away from the power-up state.
Vseq seq 0 pwl(0 0 {ramp} {dvdd}
+ {edge1+seqdelay} {dvdd} {edge1+seqdelay+slew} 0 {edge2+seqdelay} 0 {edge2+seqdelay+slew} {dvdd}
+ {edge3+seqdelay} {dvdd} {edge3+seqdelay+slew} 0 {edge4+seqdelay} 0 {edge4+seqdelay+slew} {dvdd})
Rti1 seq ph_ti1 1k
Rti2 seq ph_ti2 1k
Rsi1p seq ph_si1p 1k
Rsi2p seq ph_si2p 1k
Rb1 seq ph_b1 1k
Rb2 seq ph_b2 1k

* drivers
Xti1 ph_ti1 ti1 dvdd vdd 0 clkdrv_single
Xti2 ph_ti2 ti2 dvdd vdd 0 clkdrv_single_c2
Xsi1p ph_si1p si1p si1pb dvdd vdd 0 clkdrv
Xsi2p ph_si2p si2p si2pb dvdd vdd 0 clkdrv_c2
Xb1 ph_b1 b1 b1b dvdd vdd 0 clkdrv
Xb2 ph_b2 b2 b2b dvdd vdd 0 clkdrv_c2

* loads as at the top level: the T and S lines reach one channel, the B lines both
XWti1 ti1 0 cparasitic c=25f
XWti2 ti2 0 cparasitic c=25f
XWb1 b1 0 cparasitic c=40f
XWb1b b1b 0 cparasitic c=40f
XWb2 b2 0 cparasitic c=40f
XWb2b b2b 0 cparasitic c=40f
Xcorei vcm vcm vcm vcmi vcmi vcmi si1p si1pb 0 vdd ti1 0 b1 b1b si2p si2pb 0 vdd ti2 0 b2 b2b vdd 0 mixer_core
Xcoreq vcm vcm vcm vcmi vcmi vcmi 0 vdd 0 vdd 0 0 b1 b1b 0 vdd 0 vdd 0 0 b2 b2b vdd 0 mixer_core

.control
save v(ti1) v(ti2) v(si1p) v(si1pb) v(si2p) v(si2pb) v(b1) v(b1b) v(b2) v(b2b)
tran 0.1n $&stop_time 0 4n

let failures = 0
let half = vdd_level/2
let t_from = clk_fall - 1e-9

* CLK edge to each line through VDD/2; YB lines rise as Y falls
let ti1_fall = -1
let ti2_fall = -1
let si1p_fall = -1
let si2p_fall = -1
let b1_fall = -1
let b2_fall = -1
let si1pb_rise = -1
let si2pb_rise = -1
let b1b_rise = -1
let b2b_rise = -1
meas tran ti1_fall trig at=$&clk_fall targ v(ti1) val=$&half fall=1 td=$&t_from
meas tran ti2_fall trig at=$&clk_fall targ v(ti2) val=$&half fall=1 td=$&t_from
meas tran si1p_fall trig at=$&clk_fall targ v(si1p) val=$&half fall=1 td=$&t_from
meas tran si2p_fall trig at=$&clk_fall targ v(si2p) val=$&half fall=1 td=$&t_from
meas tran b1_fall trig at=$&clk_fall targ v(b1) val=$&half fall=1 td=$&t_from
meas tran b2_fall trig at=$&clk_fall targ v(b2) val=$&half fall=1 td=$&t_from
meas tran si1pb_rise trig at=$&clk_fall targ v(si1pb) val=$&half rise=1 td=$&t_from
meas tran si2pb_rise trig at=$&clk_fall targ v(si2pb) val=$&half rise=1 td=$&t_from
meas tran b1b_rise trig at=$&clk_fall targ v(b1b) val=$&half rise=1 td=$&t_from
meas tran b2b_rise trig at=$&clk_fall targ v(b2b) val=$&half rise=1 td=$&t_from
compose opening values $&ti1_fall $&ti2_fall $&si1p_fall $&si2p_fall $&b1_fall $&b2_fall $&si1pb_rise $&si2pb_rise $&b1b_rise $&b2b_rise
if vecmin(opening) <= 0 or vecmax(opening) >= 50e-9
  echo "Error: a line missed its opening edge"
  let failures = failures + 1
end

* the closing edge, for the record
let t_from = clk_rise - 1e-9
let ti1_rise = -1
let ti2_rise = -1
meas tran ti1_rise trig at=$&clk_rise targ v(ti1) val=$&half rise=1 td=$&t_from
meas tran ti2_rise trig at=$&clk_rise targ v(ti2) val=$&half rise=1 td=$&t_from
if ti1_rise <= 0 or ti2_rise <= 0
  echo "Error: a top-plate line missed its closing edge"
  let failures = failures + 1
end

if failures > 0
  echo "Error: $&failures measurement groups failed, no figures printed"
  quit 1
end

let clk_to_ti1_ns = ti1_fall*1e9
let clk_to_ti2_ns = ti2_fall*1e9
let top_skew_ns = (ti2_fall - ti1_fall)*1e9
let clk_to_si1p_ns = si1p_fall*1e9
let clk_to_si2p_ns = si2p_fall*1e9
let input_skew_ns = (si2p_fall - si1p_fall)*1e9
let input_b_skew_ns = (si2pb_rise - si1pb_rise)*1e9
let clk_to_b1_ns = b1_fall*1e9
let clk_to_b2_ns = b2_fall*1e9
let bottom_skew_ns = (b2_fall - b1_fall)*1e9
let bottom_b_skew_ns = (b2b_rise - b1b_rise)*1e9
let close_skew_ns = (ti2_rise - ti1_rise)*1e9
print clk_to_ti1_ns clk_to_ti2_ns top_skew_ns close_skew_ns
print clk_to_si1p_ns clk_to_si2p_ns input_skew_ns input_b_skew_ns
print clk_to_b1_ns clk_to_b2_ns bottom_skew_ns bottom_b_skew_ns
.endc
.end
