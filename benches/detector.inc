* whole-detector testbench: supplies, reference, sequencer, input and loads

* timing: CLK rises at (k + 1/2)*tclk, RST_N is released mid-tick at nrst*tclk,
* E0 = (nrst + 1/2)*tclk and the slot-0 sampling instant is t0 = E0 + 14 ticks;
* the run ends nslots sample clocks after E0
* 27 sample clocks hold three whole LO periods from t0 + 2 clocks (t0 + 32.5 us < E0 + 27 clocks),
* from which the measurement scripts take the settled output (cacsync_measure.tcl, settled)
.param fclk=12.8meg tclk={1/fclk} nrst=26 tick0=14
.param rst_release={nrst*tclk} te0={(nrst+0.5)*tclk} t0={te0+tick0*tclk}
.param tslot={16*tclk} nslots=27 tstop={te0+nslots*tslot}

* input: amp*cos(2*pi*fin*(t - t0) + theta), pol flips it; the deck sets amp, fin, theta, pol
.param phase={theta + 90 - 360*fin*t0}
.param phalf={pol*amp/2} nhalf={-phalf}

* solver
* Whole-detector runs use the standard reltol and trtol. With reltol 1e-4 and trtol cut to
* 1 for the XSPICE bridges, the step after the first edge out of reset collapses (timestep
* too small), and the run costs two and a half times as much.
* chgtol is ngspice's own default, written out so that a bench can set it from its command line.
.options klu reltol=1e-3 xtrtol=7 chgtol=1e-14

* Transients start from zero (uic) and the reset time brings the bias up. Under MOS and
* resistor mismatch together the operating point of the whole detector does not converge,
* and the transient operating point that ngspice falls back on ran past 30 minutes.

* supplies and reference
Vvdd vdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Iref vdd iref 10u
Rref vdd iref 5meg

* source: two 1 kohm legs around the detector's own VCM pin, moved by cmshift
.param cmshift=0
Ecm incm shift vcm 0 1
Vshift shift 0 {cmshift}
Vinp srcp incm sin(0 {phalf} {fin} 0 0 {phase})
Vinn srcn incm sin(0 {nhalf} {fin} 0 0 {phase})
Rsrcp srcp inp 1k
Rsrcn srcn inn 1k

.include detector_core.inc

* CLK and RST_N from a file of events (make bench-inputs)
asource [clk rst_n] clock_reset
.model clock_reset d_source input_file="$ROOT/build/bench/clock_detect.txt"

* standard-cell outputs: 0.2 ns edges through 1 kohm
.model cell_output dac_bridge out_low=0 out_high={dvdd} out_undef={dvdd/2} t_rise=0.2n t_fall=0.2n
aout [seq0 seq1 seq2 seq3 seq4 seq5 seq6 seq7 seq8 seq9 seq10 seq11 seq12 seq13 seq14 seq15 seq16
+ seq17 seq18 seq19 seq20] [out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13
+ out14 out15 out16 out17 out18 out19 out20] cell_output
rout0 out0 ph0 1k
rout1 out1 ph1 1k
rout2 out2 ph2 1k
rout3 out3 ph3 1k
rout4 out4 ph4 1k
rout5 out5 ph5 1k
rout6 out6 ph6 1k
rout7 out7 ph7 1k
rout8 out8 ph8 1k
rout9 out9 ph9 1k
rout10 out10 ph10 1k
rout11 out11 ph11 1k
rout12 out12 ph12 1k
rout13 out13 ph13 1k
rout14 out14 ph14 1k
rout15 out15 ph15 1k
rout16 out16 ph16 1k
rout17 out17 ph17 1k
rout18 out18 ph18 1k
rout19 out19 ph19 1k
rout20 out20 ph20 1k
