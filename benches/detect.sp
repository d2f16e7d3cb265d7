* cacsync detect: full-scale 100 kHz tone at 30 degrees, I/Q vector error
.param amp=1.0 fin=100k theta=30 pol=1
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
