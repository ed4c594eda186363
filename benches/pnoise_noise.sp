* AUCRO pnoise bench: stage noise at the switching point and bias-chain noise
* bench parameters
.param c0=0 c1=0 c2=1 c3=1 c4=0 f0=0 f1=0 f2=0 f3=1 iref=10u wn=1 wp=0 wf=0
.param ramp_from=1 tramp=1n en_from=1 ten=10p tedge=100p
* KLU gives wrong .noise results, so the sparse solver is named here.
.options num_threads=1 sparse
.include BENCH_DIR/fixture.spice
.csparam iref_value={iref}
.csparam wn={wn}
.csparam wp={wp}
.csparam wf={wf}

* every ring node held at one voltage, each through its own ammeter
vforce ring 0 {vdd/2}
vring0 xdut.n0 ring 0
vring1 xdut.n1 ring 0
vring2 xdut.n2 ring 0
vring3 xdut.n3 ring 0
vring4 xdut.n4 ring 0
vring5 xdut.n5 ring 0
vring6 xdut.n6 ring 0
vring7 xdut.n7 ring 0
hstage stage 0 vring1 1

* The three gate lines in one fractional current, each weighted by its own
* share of the pushing gain (wn + wp + wf = 1), gains set below
emixn mix_n 0 xdut.icoarse 0 1
emixp mix_p mix_n xdut.xcore.vpc 0 1
emixf mix mix_p xdut.ifine 0 1

* idle current sources at the PMOS diode and the fine diode, through which
* the bench pushes one line alone
ilinep xdut.xcore.vpd 0 0
ilinef xdut.ifine 0 0

.control
* switching point, where loop stage 0 and latch inverter 1 leave n1 no current,
* found on a 10 mV grid and then on a 0.1 mV one
dc vforce 0.3 1.5 0.01
meas dc coarse_v when i(vring1)=0
let from = coarse_v - 0.01
let to = coarse_v + 0.01
dc vforce $&from $&to 0.0001
meas dc switch_v when i(vring1)=0
alter vforce dc = $&switch_v
op
let switch_i = i(vring1)
print switch_i

* The DC gains of the gate lines from iref turn their voltages into
* fractional currents, the unit of the pushing gain.
tf v(xdut.icoarse) iref
set gain_n = "$&transfer_function"
tf v(xdut.xcore.vpc) iref
set gain_p = "$&transfer_function"
tf v(xdut.ifine) iref
set gain_f = "$&transfer_function"
let scale_n = wn / ($gain_n * iref_value)
let scale_p = wp / ($gain_p * iref_value)
let scale_f = wf / ($gain_f * iref_value)
alter emixn gain = $&scale_n
alter emixp gain = $&scale_p
alter emixf gain = $&scale_f
tf v(mix) iref
let mix_gain = transfer_function * iref_value
print mix_gain

* fractional change of the PMOS line and of the fine line per ampere drawn
* from its diode, each with the other lines held
tf v(xdut.xcore.vpc) ilinep
let line_p_per_a = transfer_function / ($gain_p * iref_value)
print line_p_per_a
tf v(xdut.ifine) ilinef
let line_f_per_a = transfer_function / ($gain_f * iref_value)
print line_f_per_a

* the same fractional current at 1 MHz, where the gate-line filters act
alter @iref[acmag] = 1
ac lin 1 1meg 1meg
let mix_ac_1m = mag(v(mix)) * iref_value
print mix_ac_1m

* 1 MHz spectra with every source listed
* The shared spectrum goes to a file named relative to the run folder, since
* the bench names only one output file per deck.
set filetype=ascii
noise v(mix) iref lin 1 1meg 1meg 1
let shared_psd = onoise_spectrum * onoise_spectrum
print shared_psd
write shared_noise.raw
noise v(stage) iref lin 1 1meg 1meg 1
write WAVEFORM_FILE
.endc
.end
