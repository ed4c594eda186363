* AUCRO pnoise bench: the ring at one trim code with charge pulses into n0 and n1
* bench parameters
.param c0=0 c1=0 c2=1 c3=1 c4=0 f0=0 f1=0 f2=0 f3=1 tstop=40n iref=10u q0=0 t0=12n q1=0 t1=12n width=60p ilinep=0 ilinef=0
.param ramp_from=1 tramp=1n en_from=1 ten=10p tedge=100p
.options num_threads=1
.include BENCH_DIR/fixture.spice

* park snapshot with the bias at its operating point
.ic v(xdut.n0)=0 v(xdut.n1)={vdd} v(xdut.n2)=0 v(xdut.n3)={vdd}
+ v(xdut.n4)={vdd} v(xdut.n5)=0 v(xdut.n6)={vdd} v(xdut.n7)=0

* charge pulses, each through an ammeter
* The time points need not hit the corners of a pulse, so the bench takes the
* delivered charge from the ammeter instead of q0 or q1.
iinj0 0 inj0 pwl(0 0 {t0} 0 {t0+width/2} {2*q0/width} {t0+width} 0)
vinj0 inj0 xdut.n0 0
iinj1 0 inj1 pwl(0 0 {t1} 0 {t1+width/2} {2*q1/width} {t1+width} 0)
vinj1 inj1 xdut.n1 0

* currents drawn from the PMOS diode and from the fine diode, which push one
* gate line alone
ilinep xdut.xcore.vpd 0 {ilinep}
ilinef xdut.ifine 0 {ilinef}

.tran 10p {tstop}

.control
save v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7)
+ v(xdut.n0) v(xdut.n1) v(xdut.n2) v(xdut.n3) v(xdut.n4) v(xdut.n5) v(xdut.n6) v(xdut.n7)
+ i(vinj0) i(vinj1)
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata WAVEFORM_FILE v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7)
+ v(xdut.n0) v(xdut.n1) v(xdut.n2) v(xdut.n3) v(xdut.n4) v(xdut.n5) v(xdut.n6) v(xdut.n7)
+ i(vinj0) i(vinj1)
.endc
.end
