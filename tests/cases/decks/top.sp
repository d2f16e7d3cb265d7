* title line that the run replaces
.param amp=1.0 fin=100k theta=30 pol=1
.lib models.lib mos_tt
.include part.inc
.include ../../../build/xschem/ota.spice
.include $PDK_ROOT/kit/cells.spice
Vsrc in 0 {amp}
.end
