* AUCRO headroom: operating point of every current source, cascode and mirror
* bench parameters
.param c0=1 c1=1 c2=1 c3=1 c4=1 f0=1 f1=1 f2=1 f3=1 iref=10u
.param ramp_from=1 tramp=1n en_from=1 ten=10p tedge=100p
.options num_threads=1
.include BENCH_DIR/fixture.spice

* The operating point of the ring is its metastable point, every node at its
* switching point, where the stage current has the least headroom of a swing.

.control
op
PRINT_LINES
.endc
.end
