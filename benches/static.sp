* AUCRO static bench: the ring released from the static latched pattern with run high
* bench parameters
.param c0=1 c1=1 c2=1 c3=1 c4=1 f0=1 f1=1 f2=1 f3=1 tstop=10n iref=10u
.param ramp_from=1 tramp=1n en_from=1 ten=10p tedge=100p
.options num_threads=1
.include BENCH_DIR/fixture.spice

* even nodes low, odd nodes high
.ic v(xdut.n0)=0 v(xdut.n1)={vdd} v(xdut.n2)=0 v(xdut.n3)={vdd}
+ v(xdut.n4)=0 v(xdut.n5)={vdd} v(xdut.n6)=0 v(xdut.n7)={vdd}

.tran 10p {tstop}

.control
save v(xdut.n0) v(xdut.n1) v(xdut.n2) v(xdut.n3) v(xdut.n4) v(xdut.n5) v(xdut.n6) v(xdut.n7) v(xdut.run)
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata WAVEFORM_FILE v(xdut.n0) v(xdut.n1) v(xdut.n2) v(xdut.n3) v(xdut.n4) v(xdut.n5) v(xdut.n6) v(xdut.n7)
+ v(xdut.run)
.endc
.end
