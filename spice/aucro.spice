* AUCRO eight-phase latch-coupled ring oscillator, top level

.subckt aucro vdd vss iref en coarse4 coarse3 coarse2 coarse1 coarse0 fine3 fine2 fine1 fine0
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7

* bias, park control and trim DACs
xbias vdd vss iref en vbp vbpc on onb run runb aucro_bias
xcoarse vdd vss vbp vbpc on onb coarse4 coarse3 coarse2 coarse1 coarse0 icoarse aucro_dac5
xfine vdd vss vbp vbpc on onb fine3 fine2 fine1 fine0 ifine aucro_dac4

* ring core
xcore vdd vss icoarse ifine run runb n0 n1 n2 n3 n4 n5 n6 n7 aucro_core

* ph[k] senses n[5k mod 8] against n[(5k+4) mod 8]
xbuf0 vdd vss n0 n4 phi0 aucro_buf
xbuf1 vdd vss n5 n1 phi1 aucro_buf
xbuf2 vdd vss n2 n6 phi2 aucro_buf
xbuf3 vdd vss n7 n3 phi3 aucro_buf
xbuf4 vdd vss n4 n0 phi4 aucro_buf
xbuf5 vdd vss n1 n5 phi5 aucro_buf
xbuf6 vdd vss n6 n2 phi6 aucro_buf
xbuf7 vdd vss n3 n7 phi7 aucro_buf

* wire loads
* The ring nodes carry no wire load here: the drawn core brings its own.
* Outputs: about 30 um from each buffer to its pin edge.
* The resistance is 60 squares of met2 at 0.125 ohm, which is negligible.
cwire_ph0 phi0 vss 4f
rwire_ph0 phi0 ph0 8
cwire_ph1 phi1 vss 4f
rwire_ph1 phi1 ph1 8
cwire_ph2 phi2 vss 4f
rwire_ph2 phi2 ph2 8
cwire_ph3 phi3 vss 4f
rwire_ph3 phi3 ph3 8
cwire_ph4 phi4 vss 4f
rwire_ph4 phi4 ph4 8
cwire_ph5 phi5 vss 4f
rwire_ph5 phi5 ph5 8
cwire_ph6 phi6 vss 4f
rwire_ph6 phi6 ph6 8
cwire_ph7 phi7 vss 4f
rwire_ph7 phi7 ph7 8
* Bias lines: about 100 um from the bias cell to both DACs.
cwire_vbp vbp vss 12f
cwire_vbpc vbpc vss 12f
* DAC outputs: about 60 um to the core references.
cwire_icoarse icoarse vss 7f
cwire_ifine ifine vss 7f
* run and runb: about 200 um each, to 16 switches and 8 park devices around the core.
cwire_run run vss 24f
cwire_runb runb vss 24f

.ends aucro
