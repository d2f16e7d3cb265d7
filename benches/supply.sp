* cacsync supply: VDD current with the sequencer running and a full-scale input
.param amp=1.0 fin=100k theta=30 pol=1
.include detector.inc

* IREF is drawn from VDD here, so the VDD source carries the reference current too
.csparam tstop={tstop}

.control
save i(vvdd)
tran 10n $&tstop uic
let idd = -i(vvdd)
wrdata supply.dat idd
.endc
.end
