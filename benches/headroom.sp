* AUCRO headroom: operating point of every current source, cascode and mirror
* bench parameters
.param c0=1 c1=1 c2=1 c3=1 c4=1 f0=1 f1=1 f2=1 f3=1 iref=10u
.param ramp_from=1 tramp=1n en_from=1 ten=10p tedge=100p
.options num_threads=1
.include BENCH_DIR/fixture.spice

* Every ring node is held at mid-supply, where the stage current has the
* least headroom of a swing. A .nodeset there is not enough, because at
* fine 15 Newton then lands on the static latched pattern.
vforce ring 0 {vdd/2}
vring0 xdut.n0 ring 0
vring1 xdut.n1 ring 0
vring2 xdut.n2 ring 0
vring3 xdut.n3 ring 0
vring4 xdut.n4 ring 0
vring5 xdut.n5 ring 0
vring6 xdut.n6 ring 0
vring7 xdut.n7 ring 0

.control
op
PRINT_LINES
.endc
.end
