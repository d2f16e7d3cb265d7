* cacsync startup: supplies ramped from zero, output common mode and INP-to-INN current
.param order=0 clocks=64 amp=1.0

* ramp order: 0 together, 1 VDD late, 2 DVDD late
* A late supply starts at tlate, and in order 0 both start there. The last ramp then ends
* at tlast in every order, so one reset release and one measuring instant serve all three.
.param tramp=10u tlate=20u tlast={tlate+tramp}
.param vdd_start={order == 2 ? 0 : tlate}
.param dvdd_start={order == 1 ? 0 : tlate}

* timing: CLK rises at (k + 1/2)*tclk. RST_N is released mid-tick in tick nrst, one sample
* clock after the last ramp ends, as a power-on reset would; nrst must match the event file.
.param fclk=12.8meg tclk={1/fclk} tslot={16*tclk} tick0=14
.param nrst=400 rst_release={nrst*tclk} te0={(nrst+0.5)*tclk} t0={te0+tick0*tclk}
.param tmeas={tlast+clocks*tslot} tavg={tmeas-8*tslot} tstop={tmeas}

* solver, as for the other whole-detector runs, with 1 Tohm from every node to ground
* At ff with DVDD late the step collapsed at 24.6 us while the drivers' latches resolved on
* the ramp; the shunt carries a few pA, far below any junction leakage.
.options klu reltol=1e-3 xtrtol=7 rshunt=1e12

* supplies
Vvdd vdd_source 0 pwl(0 0 {tramp} {vdd}) td={vdd_start}
Rvdd vdd_source vdd 1
Vdvdd dvdd_source 0 pwl(0 0 {tramp} {dvdd}) td={dvdd_start}
Rdvdd dvdd_source dvdd 1

* reference current in proportion to VDD, as from a generator on the same supply
Gref vdd iref vdd_source 0 {10u/vdd}
Rref vdd iref 5meg

* source: DC at the full-scale peak around VDD/2, through 1 kohm a side
* The legs follow the VDD ramp, not the VCM pin, because VCM steps when reset first closes
* and legs that followed it would charge the two pins unequally, which reads as current
* from INP to INN. A switch short sees the whole differential.
Einp srcp 0 vdd 0 {(1+amp/vdd)/2}
Einn srcn 0 vdd 0 {(1-amp/vdd)/2}
Rsrcp srcp inp 1k
Rsrcn srcn inn 1k

.include detector_core.inc

* CLK and RST_N, released after the ramps
asource [clk rst_n] clock_reset
.model clock_reset d_source input_file="$ROOT/build/bench/clock_startup.txt"

* sequencer outputs: the kit's inverter on the ramping DVDD, as the output stage of a
* sequencer flip-flop. Its input is what the stage before it would give, 0 or DVDD as DVDD
* ramps, inverted from the sequencer's output. A whole kit buffer in each line (sg13g2_buf_1,
* whose output stage is this inverter) cost 42 more lv devices and a sixth more CPU, and
* read the same peak INP-to-INN current (design notes, Two more cuts).
* The kit's cells are left to ngspice, which expands $PDK_ROOT itself.
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.model logic_level dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=0.2n t_fall=0.2n
aout [seq0 seq1 seq2 seq3 seq4 seq5 seq6 seq7 seq8 seq9 seq10 seq11 seq12 seq13 seq14 seq15 seq16
+ seq17 seq18 seq19 seq20] [in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13
+ in14 in15 in16 in17 in18 in19 in20] logic_level
bstage0 stage0 0 v=(1 - v(in0)) * v(dvdd)
bstage1 stage1 0 v=(1 - v(in1)) * v(dvdd)
bstage2 stage2 0 v=(1 - v(in2)) * v(dvdd)
bstage3 stage3 0 v=(1 - v(in3)) * v(dvdd)
bstage4 stage4 0 v=(1 - v(in4)) * v(dvdd)
bstage5 stage5 0 v=(1 - v(in5)) * v(dvdd)
bstage6 stage6 0 v=(1 - v(in6)) * v(dvdd)
bstage7 stage7 0 v=(1 - v(in7)) * v(dvdd)
bstage8 stage8 0 v=(1 - v(in8)) * v(dvdd)
bstage9 stage9 0 v=(1 - v(in9)) * v(dvdd)
bstage10 stage10 0 v=(1 - v(in10)) * v(dvdd)
bstage11 stage11 0 v=(1 - v(in11)) * v(dvdd)
bstage12 stage12 0 v=(1 - v(in12)) * v(dvdd)
bstage13 stage13 0 v=(1 - v(in13)) * v(dvdd)
bstage14 stage14 0 v=(1 - v(in14)) * v(dvdd)
bstage15 stage15 0 v=(1 - v(in15)) * v(dvdd)
bstage16 stage16 0 v=(1 - v(in16)) * v(dvdd)
bstage17 stage17 0 v=(1 - v(in17)) * v(dvdd)
bstage18 stage18 0 v=(1 - v(in18)) * v(dvdd)
bstage19 stage19 0 v=(1 - v(in19)) * v(dvdd)
bstage20 stage20 0 v=(1 - v(in20)) * v(dvdd)
xinv0 ph0 stage0 dvdd 0 sg13g2_inv_1
xinv1 ph1 stage1 dvdd 0 sg13g2_inv_1
xinv2 ph2 stage2 dvdd 0 sg13g2_inv_1
xinv3 ph3 stage3 dvdd 0 sg13g2_inv_1
xinv4 ph4 stage4 dvdd 0 sg13g2_inv_1
xinv5 ph5 stage5 dvdd 0 sg13g2_inv_1
xinv6 ph6 stage6 dvdd 0 sg13g2_inv_1
xinv7 ph7 stage7 dvdd 0 sg13g2_inv_1
xinv8 ph8 stage8 dvdd 0 sg13g2_inv_1
xinv9 ph9 stage9 dvdd 0 sg13g2_inv_1
xinv10 ph10 stage10 dvdd 0 sg13g2_inv_1
xinv11 ph11 stage11 dvdd 0 sg13g2_inv_1
xinv12 ph12 stage12 dvdd 0 sg13g2_inv_1
xinv13 ph13 stage13 dvdd 0 sg13g2_inv_1
xinv14 ph14 stage14 dvdd 0 sg13g2_inv_1
xinv15 ph15 stage15 dvdd 0 sg13g2_inv_1
xinv16 ph16 stage16 dvdd 0 sg13g2_inv_1
xinv17 ph17 stage17 dvdd 0 sg13g2_inv_1
xinv18 ph18 stage18 dvdd 0 sg13g2_inv_1
xinv19 ph19 stage19 dvdd 0 sg13g2_inv_1
xinv20 ph20 stage20 dvdd 0 sg13g2_inv_1

.csparam t0={t0} te0={te0} tclk={tclk} tavg={tavg} tmeas={tmeas} tstop={tstop}
.csparam rst_release={rst_release} vsupply={vdd} order={order}
.csparam tramp={tramp} tlate={tlate} tlast={tlast} tslot={tslot}

.control
save v(outip) v(outin) v(outqp) v(outqn) v(vcm) v(srcp) v(inp) v(srcn) v(inn) v(xdut.ti1)
shell rm -f startup.txt

* Start from every node at 0 V, the true state with both supplies at zero. An operating
* point there is nearly singular and at ss needs gmin and source stepping, after which the
* d_source events are lost and the sequencer never leaves reset.
* The step is held to 5 ns from the start of each ramp until one sample clock after it ends,
* because at ss, with 10 ns, it collapses while the clkdrv latches resolve on the ramps (VDD
* near 1.1 V). After the last ramp it stays held through the first sample clock out of reset,
* whose first switching edge (31.914 us) otherwise ends the run at tt with the supplies
* together, as d_cosim cannot take back a step that ngspice rejects there. Elsewhere we set
* nostepsizelimit, which ngspice reads again at every resume, so the run stops at each
* boundary to switch it. With the supplies still, a quiet tick then takes a point or two
* instead of sixteen.
let switch_time = vector(3)
let switch_time[0] = tramp + tslot
let switch_time[1] = tlate - tclk
let switch_time[2] = tlast + 2 * tslot
let held = 1
let stage = 0
if order = 0
  let held = 0
  let stage = 1
end
if held
  unset nostepsizelimit
else
  set nostepsizelimit
end

* The PWL corner at a ramp's start forces a point there, so the stop one tick before it
* lands on that point at the latest.
let stop_time = switch_time[stage]
stop when time > $&stop_time
tran 5n $&tstop uic
while stage < 3
  delete all
  let held = 1 - held
  if held
    unset nostepsizelimit
  else
    set nostepsizelimit
  end
  let stage = stage + 1
  if stage < 3
    let stop_time = switch_time[stage]
    stop when time > $&stop_time
  end
  resume
end
let failures = 0
if order < 0 | order > 2 | order ne floor(order)
  echo "Error: order $&order is none of 0, 1, 2"
  let failures = failures + 1
end

* a window past the last point reads 0 without failing, so check the span first
let tend = vecmax(time)
if tend < tmeas*(1 - 1e-9)
  echo "Error: the transient ends at $&tend, before $&tmeas"
  let failures = failures + 1
end

* the sequencer must have left reset: the first slot-0 sampling edge within a tick of t0
let first_sample = -1
let half = vsupply/2
meas tran first_sample when v(xdut.ti1)=$&half fall=1 td=$&te0
let late = first_sample - t0
if first_sample < 0
  echo "Error: TI1 never falls after the reset release"
  let failures = failures + 1
else
  if late < 0 | late > tclk
    echo "Error: first sampling edge $&late s after t0, expected within one tick"
    let failures = failures + 1
  end
end

* output common mode against VCM, mean over the LO period that ends at tmeas
let cm_i = (v(outip) + v(outin))/2 - v(vcm)
let cm_q = (v(outqp) + v(outqn))/2 - v(vcm)
let cm_err_i = 1e9
let cm_err_q = 1e9
meas tran cm_err_i avg cm_i from=$&tavg to=$&tmeas
meas tran cm_err_q avg cm_q from=$&tavg to=$&tmeas
if abs(cm_err_i) > 1e8 | abs(cm_err_q) > 1e8
  echo "Error: output common mode not measured"
  let failures = failures + 1
end
let cm_err_mv = 1e3*abs(cm_err_i)
if abs(cm_err_q) > abs(cm_err_i)
  let cm_err_mv = 1e3*abs(cm_err_q)
end

* INP-to-INN current: the differential part of the two leg currents, up to the reset release
let inp_to_inn = ((v(srcp) - v(inp)) - (v(srcn) - v(inn)))/2000
let inp_to_inn_abs = abs(inp_to_inn)
let peak_inp_inn = -1
meas tran peak_inp_inn max inp_to_inn_abs from=0 to=$&rst_release
if peak_inp_inn < 0
  echo "Error: INP-to-INN current not measured"
  let failures = failures + 1
end
let peak_inp_inn_ua = 1e6*peak_inp_inn

print cm_err_i cm_err_q cm_err_mv peak_inp_inn_ua late
if failures = 0
  echo "cm_err_mv $&cm_err_mv" > startup.txt
  echo "peak_inp_inn_ua $&peak_inp_inn_ua" >> startup.txt
end
.endc
.end
