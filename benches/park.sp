* AUCRO park bench: iref open, en raised, the ring must stay parked
* bench parameters
.param c0=0 c1=0 c2=1 c3=1 c4=0 f0=0 f1=0 f2=0 f3=1 tstop=40n
.param ramp_from=1 tramp=1n en_from=0 ten=1n tedge=100p
.options num_threads=1

* an open iref pin is its pad alone
cref iref 0 100f
.include BENCH_DIR/fixture_pins.spice

.ic v(xdut.n0)=0 v(xdut.n1)=0 v(xdut.n2)=0 v(xdut.n3)=0
+ v(xdut.n4)=0 v(xdut.n5)=0 v(xdut.n6)=0 v(xdut.n7)=0

.tran 10p {tstop}

.control
save v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(xdut.run)
+ v(xdut.n0) v(xdut.n1) v(xdut.n2) v(xdut.n3) v(xdut.n4) v(xdut.n5) v(xdut.n6) v(xdut.n7)
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata WAVEFORM_FILE v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(xdut.run)
+ v(xdut.n0) v(xdut.n1) v(xdut.n2) v(xdut.n3) v(xdut.n4) v(xdut.n5) v(xdut.n6) v(xdut.n7)
.endc
.end
