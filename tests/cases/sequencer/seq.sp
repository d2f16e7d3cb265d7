* sequencer deck with a control section, for the runner's own tests
.param dvdd=1.2
Vsrc in 0 {dvdd}

.control
tran 1n 10n
wrdata seq.dat v(in)
.endc
