* AUCRO pnoise bench: the ring at one trim code with charge pulses into n0 and n1
* bench parameters
.param c0=0 c1=0 c2=1 c3=1 c4=0 f0=0 f1=0 f2=0 f3=1 tstop=35n iref=10u q0=0 t0=12n q1=0 t1=12n width=60p
.param ramp_from=1 tramp=1n en_from=1 ten=10p tedge=100p
.options num_threads=1
.include BENCH_DIR/fixture.spice

* park snapshot with the bias at its operating point
.ic v(xdut.n0)=0 v(xdut.n1)={vdd} v(xdut.n2)=0 v(xdut.n3)={vdd}
+ v(xdut.n4)={vdd} v(xdut.n5)=0 v(xdut.n6)={vdd} v(xdut.n7)=0

* charge pulses, each through an ammeter
* A restart keeps the breakpoints of the saved run, so the pulse corners are
* not hit and the bench takes the charge from the ammeter instead of q0 or q1.
iinj0 0 inj0 pwl(0 0 {t0} 0 {t0+width/2} {2*q0/width} {t0+width} 0)
vinj0 inj0 xdut.n0 0
iinj1 0 inj1 pwl(0 0 {t1} 0 {t1+width/2} {2*q1/width} {t1+width} 0)
vinj1 inj1 xdut.n1 0

.tran 10p {tstop}

* No .control section, because snload sources this deck at every restart.
.end
