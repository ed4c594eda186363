* AUCRO model bench: the relaxation model at one trim code
* bench parameters
.param c0=0 c1=0 c2=0 c3=0 c4=0 f0=0 f1=0 f2=0 f3=1 tstop=40n iref=10u k0=1e9 k15=1e9 k31=1e9 d0=2.4 d15=2.4 d31=2.4 dfine0=2.4 dfine15=2.4 latch_width=0.3
.param ramp_from=1 tramp=1n en_from=0 ten=1n tedge=100p
.options num_threads=1
.include BENCH_DIR/fixture.spice

.model aucro_va aucro k0={k0} k15={k15} k31={k31} d0={d0} d15={d15} d31={d31}
+ dfine0={dfine0} dfine15={dfine15} latch_width={latch_width}

.tran 10p {tstop}

.control
pre_osdi BENCH_DIR/../build/model/aucro.osdi
save v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) i(vsupply)
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata WAVEFORM_FILE v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) i(vsupply)
.endc
.end
