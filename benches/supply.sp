* cacsync supply: VDD current over the last eight LO periods, full-scale input
.param amp=1.0 fin=100k theta=30 pol=1
.include detector.inc

* IREF is drawn from VDD here, so the VDD source carries the reference current too
.csparam tstop={tstop}

.control
save i(vvdd) v(outip) v(outin)
tran 10n $&tstop uic
let idd = 1
let from = tstop - 80u
meas tran idd avg i(vvdd) from=$&from to=$&tstop
if idd > 0
  echo "Error: VDD current not measured"
else
  let idd_ua = -idd*1e6
  print idd_ua
end
.endc
.end
