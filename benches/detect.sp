* cacsync detect: full-scale 100 kHz tone at 30 degrees, I/Q vector error
.param amp=1.0 fin=100k theta=30 pol=1
.include detector.inc

.csparam t0={t0} tstop={tstop} vsupply={vdd}

.control
save v(outip) v(outin) v(outqp) v(outqn) v(xdut.ti1)
tran 10n $&tstop uic
let vi = v(outip) - v(outin)
let vq = v(outqp) - v(outqn)
wrdata detect.dat vi vq

* CLK edge at t0 to the TI1 top-plate line falling through VDD/2
let clk_to_sample = -1
let half = vsupply/2
meas tran clk_to_sample trig at=$&t0 targ v(xdut.ti1) val=$&half fall=1 td=$&t0
if clk_to_sample < 0
  echo "Error: clk_to_sample not measured"
else
  let clk_to_sample_ns = clk_to_sample*1e9
  print clk_to_sample_ns
end
.endc
.end
