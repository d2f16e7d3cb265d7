* cacsync detect: full-scale 100 kHz tone at 30 degrees, I/Q vector error
.param amp=1.0 fin=100k theta=30 pol=1
.include detector.inc

.options klu

* sampling-edge delay: CLK edge at t0 to the TI1 line falling through VDD/2
.meas tran clk_to_sample trig at={t0} targ v(xdut.ti1) val={vdd/2} fall=1 td={t0}
.meas tran clk_to_sample_ns param='clk_to_sample*1e9'

.control
save v(outip) v(outin) v(outqp) v(outqn) v(xdut.ti1)
tran 10n 103.33u
let vi = v(outip) - v(outin)
let vq = v(outqp) - v(outqn)
wrdata detect.dat vi vq
.endc
.end
