* AUCRO swing bench: the eight ring nodes at one trim code
* bench parameters
.param c0=0 c1=0 c2=1 c3=1 c4=0 f0=0 f1=0 f2=0 f3=1 tstop=70n iref=10u
.param ramp_from=1 tramp=1n en_from=1 ten=10p tedge=100p
.options num_threads=1
.include BENCH_DIR/fixture.spice

* park snapshot with the bias at its operating point
.ic v(xdut.n0)=0 v(xdut.n1)={vdd} v(xdut.n2)=0 v(xdut.n3)={vdd}
+ v(xdut.n4)={vdd} v(xdut.n5)=0 v(xdut.n6)={vdd} v(xdut.n7)=0

.tran 10p {tstop}

.control
save v(xdut.n0) v(xdut.n1) v(xdut.n2) v(xdut.n3) v(xdut.n4) v(xdut.n5) v(xdut.n6) v(xdut.n7)
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata WAVEFORM_FILE v(xdut.n0) v(xdut.n1) v(xdut.n2) v(xdut.n3) v(xdut.n4) v(xdut.n5) v(xdut.n6) v(xdut.n7)
.endc
.end
