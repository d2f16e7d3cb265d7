* cacsync beat: 101 kHz at theta = 0 for 880 sample clocks, the 1 kHz beat on I and Q
.param amp=1.0 fin=101k theta=0 pol=1

* CLK and RST_N for 880 sample clocks (make bench-inputs)
* ngspice keeps the first of two .model cards of one name, so this card, placed ahead of the
* include, replaces the detect bench's 1400-cycle file. Should that ever change, the clock
* stops after 87 sample clocks and the switch-sequence check voids the run.
.model clock_reset d_source input_file="$ROOT/build/bench/clock_beat.txt"
.include detector.inc

.csparam tstop={tstop}

.control
save v(outip) v(outin) v(outqp) v(outqn)
tran 10n $&tstop uic
let vi = v(outip) - v(outin)
let vq = v(outqp) - v(outqn)
wrdata detect.dat vi vq
.endc
.end
