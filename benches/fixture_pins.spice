* AUCRO bench fixture without the reference: host supplies, pins, flip-flop loads

* supplies
* The host and the flip-flops have their own sources, so i(vsupply) is AUCRO's alone.
vsupply vdd 0 pwl(0 {vdd*ramp_from} {tramp} {vdd})
vground vss 0 0
vhost vddhost 0 pwl(0 {vdd*ramp_from} {tramp} {vdd})
vload vddff 0 {vdd}


* enable, a host gate of 1k with a 100 ps edge
ven enhost 0 pwl(0 {vdd*en_from} {ten} {vdd*en_from} {ten+tedge} {vdd})
ren enhost en 1k
cen en 0 10f

* trim codes, static host levels through 1k
vc0 c0host 0 {vdd*c0}
vc1 c1host 0 {vdd*c1}
vc2 c2host 0 {vdd*c2}
vc3 c3host 0 {vdd*c3}
vc4 c4host 0 {vdd*c4}
vf0 f0host 0 {vdd*f0}
vf1 f1host 0 {vdd*f1}
vf2 f2host 0 {vdd*f2}
vf3 f3host 0 {vdd*f3}
rc0 c0host coarse0 1k
rc1 c1host coarse1 1k
rc2 c2host coarse2 1k
rc3 c3host coarse3 1k
rc4 c4host coarse4 1k
rf0 f0host fine0 1k
rf1 f1host fine1 1k
rf2 f2host fine2 1k
rf3 f3host fine3 1k

xdut vdd vss iref en coarse4 coarse3 coarse2 coarse1 coarse0 fine3 fine2 fine1 fine0
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 aucro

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
