* AUCRO startup bench: enable from power-down, cleared or skewed, or a supply ramp
* bench parameters
.param c0=0 c1=0 c2=0 c3=0 c4=0 f0=0 f1=0 f2=0 f3=0 tstop=80n skew=0 ramp_from=1 tramp=1n en_from=0 ten=10p tedge=100p iref=10u
.options num_threads=1
.include BENCH_DIR/fixture.spice

* starting state
* Odd ring nodes start at vdd*skew, so skew=1 is the static latched pattern
* (n0, n2, n4 and n6 low, the others high) and skew=0 clears them. Every other
* core node starts at 0 V. The filter's inner nodes vpc1 to vpc19 exist only
* in the schematic; the extracted core has its serpentine as one resistor, so
* ngspice ignores those with a warning.
.ic v(xdut.n0)=0 v(xdut.n1)={vdd*skew} v(xdut.n2)=0 v(xdut.n3)={vdd*skew} v(xdut.n4)=0
+ v(xdut.n5)={vdd*skew} v(xdut.n6)=0 v(xdut.n7)={vdd*skew}
.ic v(xdut.icoarse)=0 v(xdut.ifine)=0 v(xdut.xcore.hold)=0 v(xdut.xcore.bypass)=0
+ v(xdut.xcore.bypassb)=0 v(xdut.xcore.vpd)=0 v(xdut.xcore.vpc)=0 v(xdut.xcore.vpc1)=0
+ v(xdut.xcore.vpc2)=0 v(xdut.xcore.vpc3)=0 v(xdut.xcore.vpc4)=0 v(xdut.xcore.vpc5)=0
+ v(xdut.xcore.vpc6)=0 v(xdut.xcore.vpc7)=0 v(xdut.xcore.vpc8)=0 v(xdut.xcore.vpc9)=0
+ v(xdut.xcore.vpc10)=0 v(xdut.xcore.vpc11)=0 v(xdut.xcore.vpc12)=0 v(xdut.xcore.vpc13)=0
+ v(xdut.xcore.vpc14)=0 v(xdut.xcore.vpc15)=0 v(xdut.xcore.vpc16)=0 v(xdut.xcore.vpc17)=0
+ v(xdut.xcore.vpc18)=0 v(xdut.xcore.vpc19)=0
+ v(xdut.xcore.head0)=0 v(xdut.xcore.loopp0)=0
+ v(xdut.xcore.loopn0)=0 v(xdut.xcore.foot0)=0 v(xdut.xcore.latchp0)=0 v(xdut.xcore.latchn0)=0
+ v(xdut.xcore.head1)=0 v(xdut.xcore.loopp1)=0 v(xdut.xcore.loopn1)=0 v(xdut.xcore.foot1)=0
+ v(xdut.xcore.latchp1)=0 v(xdut.xcore.latchn1)=0 v(xdut.xcore.head2)=0 v(xdut.xcore.loopp2)=0
+ v(xdut.xcore.loopn2)=0 v(xdut.xcore.foot2)=0 v(xdut.xcore.latchp2)=0 v(xdut.xcore.latchn2)=0
+ v(xdut.xcore.head3)=0 v(xdut.xcore.loopp3)=0 v(xdut.xcore.loopn3)=0 v(xdut.xcore.foot3)=0
+ v(xdut.xcore.latchp3)=0 v(xdut.xcore.latchn3)=0 v(xdut.xcore.head4)=0 v(xdut.xcore.loopp4)=0
+ v(xdut.xcore.loopn4)=0 v(xdut.xcore.foot4)=0 v(xdut.xcore.latchp4)=0 v(xdut.xcore.latchn4)=0
+ v(xdut.xcore.head5)=0 v(xdut.xcore.loopp5)=0 v(xdut.xcore.loopn5)=0 v(xdut.xcore.foot5)=0
+ v(xdut.xcore.latchp5)=0 v(xdut.xcore.latchn5)=0 v(xdut.xcore.head6)=0 v(xdut.xcore.loopp6)=0
+ v(xdut.xcore.loopn6)=0 v(xdut.xcore.foot6)=0 v(xdut.xcore.latchp6)=0 v(xdut.xcore.latchn6)=0
+ v(xdut.xcore.head7)=0 v(xdut.xcore.loopp7)=0 v(xdut.xcore.loopn7)=0 v(xdut.xcore.foot7)=0
+ v(xdut.xcore.latchp7)=0 v(xdut.xcore.latchn7)=0

.tran 10p {tstop}

.control
save v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(xdut.run) v(en)
+ v(xdut.n0) v(xdut.n1) v(xdut.n2) v(xdut.n3) v(xdut.n4) v(xdut.n5) v(xdut.n6) v(xdut.n7)
+ v(xdut.icoarse) v(xdut.ifine) v(xdut.xcore.vpc)
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata WAVEFORM_FILE v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(xdut.run) v(en)
+ v(xdut.n0) v(xdut.n1) v(xdut.n2) v(xdut.n3) v(xdut.n4) v(xdut.n5) v(xdut.n6) v(xdut.n7)
+ v(xdut.icoarse) v(xdut.ifine) v(xdut.xcore.vpc)
.endc
.end
