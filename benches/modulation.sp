* AUCRO modulation bench: iref modulated at the noise offset
* bench parameters
.param c0=0 c1=0 c2=1 c3=1 c4=0 f0=0 f1=0 f2=0 f3=1 tstop=4u iref=10u depth=1m fm=1meg
.param ramp_from=1 tramp=1n en_from=1 ten=10p tedge=100p
.options num_threads=1

* reference current, a host mirror of 10 Meg output resistance behind 100 fF of pad
iref vddhost iref sin({iref} {iref*depth} {fm})
rref vddhost iref 10meg
cref iref 0 100f
.include BENCH_DIR/fixture_pins.spice

* park snapshot with the bias at its operating point
.ic v(xdut.n0)=0 v(xdut.n1)={vdd} v(xdut.n2)=0 v(xdut.n3)={vdd}
+ v(xdut.n4)={vdd} v(xdut.n5)=0 v(xdut.n6)={vdd} v(xdut.n7)=0

.tran 10p {tstop}

.control
save v(ph0)
run
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata WAVEFORM_FILE v(ph0)
.endc
.end
