* AUCRO model block bench: current of the latch into n1 held at mid-supply, against its input n5
* bench parameters
.param c0=0 c1=0 c2=0 c3=0 c4=0 f0=0 f1=0 f2=0 f3=1 iref=10u
.param ramp_from=1 tramp=1n en_from=1 ten=10p tedge=100p
.options num_threads=1
.include BENCH_DIR/fixture.spice

* n1 and the loop input n0 at mid-supply, so that the loop stage adds a
* constant current, and the other nodes where they stand when n1 falls
vin h5 0 0
vmid1 xdut.n1 0 {vdd/2}
vh0 h0 0 {vdd/2}
vh2 h2 0 0
vh3 h3 0 {vdd}
vh4 h4 0 {vdd}
vh6 h6 0 {vdd}
vh7 h7 0 0
rh0 h0 xdut.n0 100
rh2 h2 xdut.n2 100
rh3 h3 xdut.n3 100
rh4 h4 xdut.n4 100
rh5 h5 xdut.n5 100
rh6 h6 xdut.n6 100
rh7 h7 xdut.n7 100

.dc vin 0 {vdd} 0.01

.control
save v(xdut.n5) i(vmid1)
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata WAVEFORM_FILE v(xdut.n5) i(vmid1)
.endc
.end
