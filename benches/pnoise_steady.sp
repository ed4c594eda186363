* AUCRO pnoise bench: steady state saved for the restarts (script)
.control
source CIRCUIT_FILE
save v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7)
+ v(xdut.n0) v(xdut.n1) v(xdut.n2) v(xdut.n3) v(xdut.n4) v(xdut.n5) v(xdut.n6) v(xdut.n7)
stop when time > STOP_TIME
run
snsave SNAPSHOT_FILE
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata WAVEFORM_FILE v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7)
+ v(xdut.n0) v(xdut.n1) v(xdut.n2) v(xdut.n3) v(xdut.n4) v(xdut.n5) v(xdut.n6) v(xdut.n7)
.endc
.end
