* AUCRO headroom: operating point of every current source, cascode and mirror
* bench parameters
.param c0=1 c1=1 c2=1 c3=1 c4=1 f0=1 f1=1 f2=1 f3=1 iref=10u
.param ramp_from=1 tramp=1n en_from=1 ten=10p tedge=100p
.options num_threads=1
.include BENCH_DIR/fixture.spice

* The operating point of the ring is its metastable point, every node at its
* switching point, where the stage current has the least headroom of a swing.
* Newton starts there, since at fine 15 it can otherwise land on the static
* latched pattern.
.nodeset v(xdut.n0)={vdd/2} v(xdut.n1)={vdd/2} v(xdut.n2)={vdd/2} v(xdut.n3)={vdd/2}
+ v(xdut.n4)={vdd/2} v(xdut.n5)={vdd/2} v(xdut.n6)={vdd/2} v(xdut.n7)={vdd/2}

.control
op
PRINT_LINES
.endc
.end
