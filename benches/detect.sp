* cacsync detect: full-scale 100 kHz tone at 30 degrees, I/Q vector error
.param amp=1.0 fin=100k theta=30 pol=1 step_limit=10n first_step=10n
.include detector.inc

.csparam tstop={tstop} step_limit={step_limit} first_step={first_step}

.control
save v(outip) v(outin) v(outqp) v(outqn)

* The step limit is given apart from the 10 ns tran step, because ngspice takes its first
* step from the tran step. With a 20 ns tran step the first point failed under mismatch
* (timestep too small at node iref while the bias starts from zero). At reltol 1e-5 the 10 ns
* first step fails at 0.1 ns (node incm), and first_step=1n takes the run through.
tran $&first_step $&tstop 0 $&step_limit uic
let vi = v(outip) - v(outin)
let vq = v(outqp) - v(outqn)
wrdata detect.dat vi vq
.endc
.end
