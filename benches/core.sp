* AUCRO core bench: the drawn core alone, fed at the trim currents nearest 300 MHz

* DAC output currents at the coarse code nearest 300 MHz and fine code 8. The
* codes come from the osc bench on the whole oscillator with this extracted
* core (tt 16, ss 26, ff 11; its present search finds 27 at ss, 1.4% higher),
* and the currents are the mean DAC output currents of that circuit over 10 to
* 20 ns at those codes. The three locked corners
* have three supplies, so the supply picks the corner's pair.
.param icoarse_tt=151.64u ifine_tt=27.355u
.param icoarse_ss=197.73u ifine_ss=26.154u
.param icoarse_ff=127.92u ifine_ff=28.158u
.param icoarse_set={vdd < 1.7 ? icoarse_ss : (vdd > 1.9 ? icoarse_ff : icoarse_tt)}
.param ifine_set={vdd < 1.7 ? ifine_ss : (vdd > 1.9 ? ifine_ff : ifine_tt)}
.options num_threads=1

* supplies, the flip-flops on their own source
vsupply vdd 0 {vdd}
vground vss 0 0
vhost vddhost 0 {vdd}
vload vddff 0 {vdd}

* host current sources of 10 Meg output resistance behind 100 fF of pad
icoarse vddhost icoarse {icoarse_set}
rcoarse vddhost icoarse 10meg
ccoarse icoarse 0 100f
ifine vddhost ifine {ifine_set}
rfine vddhost ifine 10meg
cfine ifine 0 100f

* run asserted, static host levels through 1k
vrun runhost 0 {vdd}
rrun runhost run 1k
crun run 0 10f
vrunb runbhost 0 0
rrunb runbhost runb 1k
crunb runb 0 10f

xcore vdd vss icoarse ifine run runb n0 n1 n2 n3 n4 n5 n6 n7 aucro_core

* ph[k] senses n[5k mod 8] against n[(5k+4) mod 8]
xbuf0 vdd vss n0 n4 ph0 aucro_buf
xbuf1 vdd vss n5 n1 ph1 aucro_buf
xbuf2 vdd vss n2 n6 ph2 aucro_buf
xbuf3 vdd vss n7 n3 ph3 aucro_buf
xbuf4 vdd vss n4 n0 ph4 aucro_buf
xbuf5 vdd vss n1 n5 ph5 aucro_buf
xbuf6 vdd vss n6 n2 ph6 aucro_buf
xbuf7 vdd vss n3 n7 ph7 aucro_buf

* each output drives one flip-flop clock pin and 20 fF of wire
xff0 ph0 vss vss vss vddff vddff q0 sky130_fd_sc_hd__dfxtp_1
xff1 ph1 vss vss vss vddff vddff q1 sky130_fd_sc_hd__dfxtp_1
xff2 ph2 vss vss vss vddff vddff q2 sky130_fd_sc_hd__dfxtp_1
xff3 ph3 vss vss vss vddff vddff q3 sky130_fd_sc_hd__dfxtp_1
xff4 ph4 vss vss vss vddff vddff q4 sky130_fd_sc_hd__dfxtp_1
xff5 ph5 vss vss vss vddff vddff q5 sky130_fd_sc_hd__dfxtp_1
xff6 ph6 vss vss vss vddff vddff q6 sky130_fd_sc_hd__dfxtp_1
xff7 ph7 vss vss vss vddff vddff q7 sky130_fd_sc_hd__dfxtp_1
cw0 ph0 vss 20f
cw1 ph1 vss 20f
cw2 ph2 vss 20f
cw3 ph3 vss 20f
cw4 ph4 vss 20f
cw5 ph5 vss 20f
cw6 ph6 vss 20f
cw7 ph7 vss 20f

* park snapshot, gate lines at their operating point
.ic v(n0)=0 v(n1)={vdd} v(n2)=0 v(n3)={vdd} v(n4)={vdd} v(n5)=0 v(n6)={vdd} v(n7)=0

.tran 10p 30n

.control
save v(n0) v(n1) v(n2) v(n3) v(n4) v(n5) v(n6) v(n7)
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata core.txt v(n0) v(n1) v(n2) v(n3) v(n4) v(n5) v(n6) v(n7)
.endc
.end
