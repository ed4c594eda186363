* AUCRO pnoise bench: restart from the saved steady state (script)
* snload refuses to replace a loaded deck whose title lacks the word script.
* resume leaves sim_status unset, so quit ends the run before batch mode
* reports an empty netlist.
.control
snload CIRCUIT_FILE SNAPSHOT_FILE
resume
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata WAVEFORM_FILE v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7)
+ v(xdut.n0) v(xdut.n1) v(xdut.n2) v(xdut.n3) v(xdut.n4) v(xdut.n5) v(xdut.n6) v(xdut.n7)
+ i(vinj0) i(vinj1)
quit
.endc
.end
