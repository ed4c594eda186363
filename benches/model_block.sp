* AUCRO model block bench: loop stage 0 and its latch, driven by stage 7
* bench parameters
.param c0=0 c1=0 c2=0 c3=0 c4=0 f0=0 f1=0 f2=0 f3=1 iref=10u fall=1 help=0 tstep=1n tstop=4n
.param ramp_from=1 tramp=1n en_from=1 ten=10p tedge=100p
.options num_threads=1
.include BENCH_DIR/fixture.spice

* held nodes, each through 100 ohm
* For fall=1, n7 falls and n3 rises at tstep, so stages 7 and 3 pull n0 up
* and n4 down, and stage 0 then pulls n1 down. n0 and n4 move freely with
* their latch, as in the ring. The latch into n1 takes n5, which is held at
* its level after the edge (help=1) or before it (help=0).
vh7 h7 0 pwl(0 {fall*vdd} {tstep} {fall*vdd} {tstep+50p} {(1-fall)*vdd})
vh3 h3 0 pwl(0 {(1-fall)*vdd} {tstep} {(1-fall)*vdd} {tstep+50p} {fall*vdd})
vh2 h2 0 {(1-fall)*vdd}
vh5 h5 0 {(help*fall+(1-help)*(1-fall))*vdd}
vh6 h6 0 {fall*vdd}
rh2 h2 xdut.n2 100
rh3 h3 xdut.n3 100
rh5 h5 xdut.n5 100
rh6 h6 xdut.n6 100
rh7 h7 xdut.n7 100
.ic v(xdut.n0)={(1-fall)*vdd} v(xdut.n4)={fall*vdd} v(xdut.n1)={fall*vdd}

.tran 2p {tstop}

.control
save v(xdut.n0) v(xdut.n1)
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata WAVEFORM_FILE v(xdut.n0) v(xdut.n1)
.endc
.end
