# AUCRO design notes

AUCRO is a ring of eight current-starved inverters with a starved latch between every pair of opposite nodes, tuned by a 5-bit coarse DAC on the loop current and a 4-bit fine DAC on the latch current, both fed from a cascode mirror of the host's 10 uA. The stage has its switches at the rails and its starving devices at the node, so the starving devices set the current of both edges. The PMOS starving gates sit behind a low-pass in the core, and the DAC gate line behind one in the bias. Every figure names the run that made it. CI e4b1842 is `.ci/run` on a clean clone of commit e4b1842, whose whole-IP benches simulate the drawn core from its extraction (docs/layout.md) with the other blocks as schematics. CI bdbb1cf is the same on commit bdbb1cf, before the core was drawn, with every block on the schematic and estimated wire loads.

## The stage

Each loop stage i drives n[i+1] from n[i] through the stack vdd, MPW (run switch), MPI (switch, gate n[i]), MPS (starving, gate vpc), n[i+1], MNS (starving, gate icoarse), MNI (switch, gate n[i]), MNW (run switch), vss. Each latch inverter drives n[i] from n[i+4] through MPL (switch), MPLC (starving), n[i], MNLC and MNLF in parallel (starving, on icoarse and ifine) and MNL (switch). The first cut had the order the other way round, with the switching inverter at the node. Its starving devices then sat in triode with their drains near the rail, and when the inverter turned on, the charge stored between the two devices went onto the node, so the minimum-length inverters carried two to six times the starving current and set the mismatch and the flicker noise. With the switch at the rail, the node between switch and starving device only drifts to the starving device's cutoff while the switch is off, and when the switch closes that charge goes to the rail. The node current is then the starving current.

| Device | W/L (um) | Reason |
|---|---|---|
| MNS | 14/0.5, 2 fingers | loop starving, 7 um^2 for a threshold sigma of 1.4 mV |
| MPS | 64/0.15, 8 fingers | loop starving, 9.6 um^2, minimum length because a longer pfet_01v8 has a far higher threshold at ss and raised the sensitivity |
| MNI, MPI | 12/0.15, 28/0.15 | switches, wide for a small drop under the starving source; MNI sets the trip |
| MNW, MPW | 60/0.15, 120/0.15 | run switches, wide so that their drop leaves the starving device its Vgs (about 10% of frequency) |
| MNLC, MPLC | 2.8/0.5, 15.4/0.15 | latch starving, 0.2 and 0.24 of the loop devices, so alpha follows the coarse code |
| MNLF | 8/1 | latch fine share, as wide as the fine diode, so each latch gets the whole fine current per device |
| MNL, MPL | 1.5/0.3, 2.25/0.15 | latch switches, small for node load; larger ones cost 7% of range at ss |
| MNDC | 13/3, 2 fingers | coarse diode, 39 um^2 for low flicker on the unfiltered NMOS line, with the Vgs of the former 7.3/1.5 within 20 mV |
| MNMC, MPDC | 7.4/0.5, 14/0.15 (2 fingers each) | mirror into the PMOS diode, 2.2 times the DAC current; the PMOS diode is 0.22 of a loop PMOS |
| MPP, MNP | 0.42/0.15 | park devices, off while running, so only their leakage reaches a node |

The NMOS side is the stronger one at a crossing (1.3 to 1.6 times the PMOS current over the corners). With the two sides within 30% of each other the reordered ring ran in a slow mode with one pair of nodes moving at a time (Design failures, Core), because between the two switch thresholds both paths conduct and their currents nearly cancel. On the schematic a node carries about 120 fF of devices, most of it the two buffer inputs (34 fF), the starving drains and the switch gates of the next stage. The drawn core adds 54 fF of wiring per node (docs/layout.md).

The crossing bench (`make crossing`, in `make check`) finds the stacks that drive n1 from the netlist and prints, at the instants n1 crosses vdd/2, Vds minus Vdsat of each device and the node current against the starving current. With the starving device at the node the two currents are the same device's, so the ratio is exactly 1, and the charge moved between the input's crossing and the node's crossing is also the starving device's alone.

| Corner, code | Edge of n1 | Starving device, current | Its Vds - Vdsat | Switch Vds - Vdsat |
|---|---|---|---|---|
| tt_27C_1v80, 9 | rise | MPS0, 494 uA | +609 mV | MPI0 -584 mV |
| tt_27C_1v80, 9 | fall | MNS0, 409 uA | +601 mV | MNI0 -320 mV |
| ss_n40C_1v62, 18 | rise | MPS0, 435 uA | +547 mV | MPI0 -392 mV |
| ss_n40C_1v62, 18 | fall | MNS0, 528 uA | +528 mV | MNI0 -223 mV |
| ff_85C_1v98, 5 | rise | MPS0, 585 uA | +638 mV | MPI0 -625 mV |
| ff_85C_1v98, 5 | fall | MNS0, 356 uA | +667 mV | MNI0 -445 mV |

The starving devices are saturated with 0.53 to 0.67 V to spare at every crossing, and the switches are in triode, as switches should be. The latch starving devices (MPLC1, MNLC1, MNLF1) keep +358 to +790 mV at the same instants (crossing (CI e4b1842)). The bench finds its devices by their schematic names, so it runs on the schematic, which has no node wiring and therefore finds the code of 300 MHz lower than the drawn core does. The first cut, on the same bench, had its loop PMOS starving device 121 mV into triode on the rising edge at tt_27C_1v80, and its node device moved 2.46 times the starving charge on that edge and 1.78 times on the falling one (crossing, `signoff sim` on commit 6934731).

A small-swing mode near 650 MHz showed up in the first cut at ff_85C_1v98 when both starving devices were saturated at the balanced point. `make swing` (outside CI) checks for it. It runs the whole oscillator for 70 ns at ff_85C_1v98 at coarse 0, 15 and 31 with fine 8, splits every ring node into its own cycles from 5 ns on and takes the highest per-cycle minimum and the lowest per-cycle maximum of any node. On the drawn core every node went down to -0.6 mV or below and up to 1.990 V or above in every cycle, at 181.0, 341.3 and 459.8 MHz (`make swing` on commit 9c461d9), so the ring runs in one mode there. The earlier study deck outside the repository, on the same stage with a stand-in buffer load, gave the same swing (below 0.00 V and above 1.99 V) but at 223, 375 and 489 MHz. The bench loads the ring with the real buffers and simulates the drawn core, and its codes 0 and 31 agree with the tuning bench at this corner (181.0 and 459.8 MHz in CI 50b721a).

## Relaxation model and the core

In the paper's generic model (A generic model for multiple phase ring oscillators with 2^n phases, section II) every loop inverter is an integrator of gain K and every latch is an inverting Schmitt trigger of hysteresis D placed between opposite nodes. The output of each block saturates at plus or minus Vsat. For N stages without mismatch the model gives f = K Vsat / ((N/4) (D + 2 Vsat)), so for eight phases

    f = K Vsat / (2 (D + 2 Vsat))

The paper derives K from the gain factor of the driving inverter over the node capacitance, and D from the ratio of the two inverter strengths. Its ratio is the external (loop) inverter over the middle (latch) inverter. We use the inverse, alpha = latch strength / loop strength, because our latch is the weaker device and the fine DAC acts on it. The paper's closed form for D assumes square-law inverters without starving devices, so we take K and D from block benches of one stage and its latch instead.

### The Verilog-A model

model/aucro.va is that relaxation model with the ports of `aucro`, compiled by OpenVAF (`make model`). Its eight states are the node charges, each integrated through ddt. With x[j] the voltage of node j, C the node capacitance, Vsat = vdd/2 and s(v) a starved inverter's output current per unit of drive,

    C dx[j]/dt = C K Vsat ( s(x[j-1], w) + alpha s(x[j+4], wL) )
    s(v, w) = (1 - tanh((v - Vsat)/w))/2 · tanh((vdd - x[j])/r) - (1 + tanh((v - Vsat)/w))/2 · tanh(x[j]/r)
    alpha = (D - 2 Vsat) / (D + 2 Vsat)

The first term is the loop integrator of gain K, which drives node j from node j-1 at K Vsat once its input has switched. The second is the latch from the opposite node, a smooth tanh characteristic whose strength alpha follows from the hysteresis D. A node that starts from its rail then reaches mid-supply after 1/(K (1 - alpha)) while its latch fights it, and the model runs at f = K Vsat / (2 (D + 2 Vsat)) when both widths are small. The loop width w (50 mV) and the rail roll-off r (50 mV) only smooth the switches. The latch width wL is measured, because the opposite node crosses mid-supply at the same time as the node, so the latch lets go gradually and the ring runs faster than the closed form. C does not change the frequency.

K is piecewise-linear in the coarse code through codes 0, 15 and 31, and D through the same codes at fine 8, plus the change that the fine code makes at coarse 15 (fine 0, 8 and 15). The trim pins are read as voltages, K scales with the current into iref (a 70 kOhm load), en parks the nodes in the pattern of the transistor ring, and each ph[k] is a smooth comparison of n[5k mod 8] with n[(5k + 4) mod 8]. There are no events.

### K and D from block benches

The model bench (`benches/model.py`, in every CI run) takes K and D at each corner from two block benches on the whole transistor circuit, with the core from its extraction, and nothing is carried from one corner to the next.

- The stage bench (`benches/model_block.sp`) holds n2, n3, n5, n6 and n7 and steps n7 and n3, so that stages 7 and 3 drive n0 and n4, which move freely with their latch as in the ring. It measures the delay of stage 0 from the mid-supply crossing of n0 to that of n1, for a falling and a rising n1, with n5 held where it stands after the edge (the latch helps) or before it (the latch fights). The mean helped and fought delays give K (1 + alpha) and K (1 - alpha), hence K and D.
- The latch bench (`benches/model_latch.sp`) holds n1 and n0 at mid-supply, sweeps the latch input n5 and fits a tanh to the current into n1, which gives wL.

The bench does this at coarse 0, 15 and 31 with fine 8, and at fine 0 and 15 with coarse 15, then runs the model and the transistors at coarse 0, 15 and 31, fine 8, and prints the largest frequency error as model.freq_err_pct, which the row model_agreement holds at 3%.

### Model against the transistors

| Corner | K at coarse 0, 15, 31 (1/ns) | D at coarse 0, 15, 31 (V) | wL | Model against transistors at coarse 0, 15, 31 (MHz) | Error |
|---|---|---|---|---|---|
| tt_27C_1v80 | 1.40, 2.56, 3.42 | 2.47, 2.33, 2.28 | 0.43 V | 156.4/157.4, 292.3/295.8, 393.2/397.3 | -0.7, -1.2, -1.0% |
| ss_n40C_1v62 | 1.08, 2.04, 2.69 | 2.25, 2.07, 2.03 | 0.48 V | 120.8/122.1, 235.2/237.3, 312.6/316.5 | -1.0, -0.9, -1.2% |
| ff_85C_1v98 | 1.59, 3.01, 4.03 | 2.84, 2.61, 2.55 | 0.42 V | 174.2/181.1, 340.1/341.3, 460.0/459.8 | -3.8, -0.3, +0.05% |

All from the model bench in CI c05d3f3. The row model_agreement is met at tt and ss and missed at ff_85C_1v98, where code 0 runs 3.8% slow (Design failures, Model). The closed form f = K Vsat / (2 (D + 2 Vsat)), with the latch fighting to the end of every edge, gives 5 to 10% less than the transistors, most at code 0, where alpha is largest. D changes little with the fine code (2.35 to 2.32 V from fine 0 to 15 at tt, coarse 15), as fine steps of 0.06 to 0.23% ask.

`make sweep` (outside CI) takes the same block figures at each corner and runs the model over all 512 trim codes in one ngspice session, then the transistors at coarse 0, 15 and 31, fine 8, and leaves sweep.csv and points.csv in each corner's run folder for the datasheet. On the tree of commit 1a5e8b7, before this paragraph and the pending row were written, it gave the same model frequencies as the model bench (156.4 and 393.2 MHz at coarse 0 and 31 at tt) and a coarse curve that rises at every step at every corner. Its fine codes are not to be trusted: the model's fine steps at the code nearest 300 MHz are 0.015 to 0.045% at tt, 0.032 to 0.054% at ss and 0.006 to 0.038% at ff, against 0.06 to 0.23% on the transistors (fine bench), because the fine current strengthens only the latch NMOS, which slows rising edges and speeds falling ones, and the model's one symmetric alpha averages that away. The fine steps in the datasheet therefore come from the fine bench. The sweep deck has since driven the model's enable and trim pins through 1k, as the bench fixture does. The model draws no current from them, and the new deck gave the same five frequencies to the last digit at coarse 0, 16 and 31 (fine 8) and at coarse 16 with fine 0 and 15, with the tt card of that run. The whole sweep was not rerun.

## Matching

### From equation (2) over all stages

Equation (2) of the paper gives the spacing of the stage that carries a mismatch. With a fractional error k in that stage's K, or d = dD / (D + 2 Vsat) in its D, its spacing is 360 / (N - (N - 1) k) or 360 (1 + d) / (N + d) degrees. To first order both move the stage's own spacing by 360 (N - 1) / N^2 times the error, which is 39.4 degrees per unit error for N = 8. The eight spacings must still add to 360 degrees, so each of the other seven moves by -39.4 / 7 = -5.6 degrees per unit error. Equation (5) describes only those seven, which is why it gives a far smaller figure and must not be used for sizing.

With independent errors of sigma_k on every stage, each spacing collects 39.4 from its own stage and 5.6 from each of the seven others, so

    sigma_spacing = sqrt(39.4^2 + 7 x 5.6^2) sigma_k = 42.1 sigma_k degrees

The core's share of the spacing budget is 0.35 degrees (0.45 in all, 0.28 for the buffers), so sigma_k must stay below 0.35 / 42.1 = 0.83%, which we round to 0.8%.

### Threshold steps and the predicted sigma

`make sensitivity` (outside CI) steps the threshold of one device at a time by 10 mV, every device of stage 0 of the core (loop stage 0, latch inverter 0 and the park devices of n0) and every device of the buffer behind ph0, which gets its own copy of the buffer cell. The step is a DC source in series with the gate, so the capacitance does not change. It prints the eight spacing changes and their root sum of squares for each device. By rotational symmetry every stage and every buffer answers the same way, so with independent errors the sigma of one spacing is that root sum of squares times sigma_VT / 10 mV. `tools/sensitivity_table.py` makes the table below from the run and the netlist, with sigma_VT from the kit's coefficients (3.36 mV um for nfet_01v8 times the geometry factor (0.064/L + 0.992)(0.245/W + 0.965)(0.056/(WL) + 0.999), 5.86 mV um for pfet_01v8). The run is `make sensitivity` on commit 12d7561 at tt_27C_1v80, coarse 10. Devices below 0.01 degree are left out of the table but not of the sums.

| Device | W/L | Threshold sigma | Spacing change per 10 mV (rss) | Spacing sigma |
|---|---|---|---|---|
| core MPI0 | 28/0.15 | 2.86 mV | 0.1992 deg | 0.057 deg |
| core MPS0 | 64/0.15 | 1.89 mV | 0.6576 deg | 0.124 deg |
| core MNS0 | 14/0.5 | 1.41 mV | 1.2892 deg | 0.181 deg |
| core MNI0 | 12/0.15 | 3.61 mV | 0.2036 deg | 0.073 deg |
| core MPL0 | 2.25/0.15 | 10.09 mV | 0.0263 deg | 0.026 deg |
| core MPLC0 | 15.4/0.15 | 3.86 mV | 0.0993 deg | 0.038 deg |
| core MNLC0 | 2.8/0.5 | 3.48 mV | 0.0465 deg | 0.016 deg |
| core MNL0 | 1.5/0.3 | 7.65 mV | 0.0125 deg | 0.010 deg |
| buffer MP1A | 9/0.15 | 5.04 mV | 0.0342 deg | 0.017 deg |
| buffer MN1A | 2.7/0.3 | 5.07 mV | 0.1883 deg | 0.096 deg |
| buffer MP1B | 9/0.15 | 5.04 mV | 0.2458 deg | 0.124 deg |
| buffer MN1B | 2.7/0.3 | 5.07 mV | 0.0586 deg | 0.030 deg |
| buffer MP2C | 2/0.15 | 10.70 mV | 0.0466 deg | 0.050 deg |
| buffer MN2D | 1.4/0.4 | 6.48 mV | 0.1214 deg | 0.079 deg |
| buffer MNYC | 0.8/0.3 | 12.95 mV | 0.0144 deg | 0.019 deg |
| buffer MPYD | 1.6/0.15 | 11.96 mV | 0.0452 deg | 0.054 deg |
| buffer MNYD | 0.8/0.3 | 12.95 mV | 0.0090 deg | 0.012 deg |
| buffer MP3 | 3.6/0.15 | 7.97 mV | 0.1213 deg | 0.097 deg |

The sums are 0.244 degrees for the core (budget 0.35), 0.217 degrees for the buffers (budget 0.28) and 0.327 degrees in all (budget 0.45). The loop starving devices lead, as they should now that they set the current, and the buffer's input PMOS and NMOS and its driver PMOS follow.

The first cut gave 0.82 degrees for the core and 1.18 degrees for the buffers on the same bench (`make sensitivity` as of commit daae0ed, on the first-cut core), with the loop inverter PMOS (0.60) and the buffer input NMOS (0.93) leading.

### Mismatch runs

On the drawn core the osc bench over the 30 fixed-seed samples of the spacing row gives a largest spacing error of 0.882 degrees (sample 16) and a sigma of 0.295 degrees over the 240 spacings (osc (CI 50b721a)), so both the row and its 1 degree stretch are met. That run simulates the extraction with each group of parallel fingers merged into one instance, which takes one mismatch draw with the sigma of the group's total current; with one draw per finger the same seeds gave 0.864 degrees (sample 22) and 0.273 degrees (osc (CI e4b1842)), a difference within the scatter of 30 samples. On the schematic before the core was drawn the same samples gave 1.039 degrees (sample 27) and 0.318 degrees (osc (CI bdbb1cf)). The drawn wiring moved the code of 300 MHz at tt from 10 to 16, so the starving devices run at more overdrive and a threshold step moves their current less. `make mismatch200` on commit 53fdbb9, whose core and buffers are those of the present tables, gives 1.204 degrees at worst (sample 103), 2 of 200 samples above 1 degree, and a sigma of 0.309 degrees over the 1,600 spacings. The plan budgets 0.45 degrees in all, and the first cut had 5.02 degrees at worst with 29 of 30 samples above 2 degrees (CI 4af7599). The stretch row of 1 degree is met in 28 of the 30 samples of the row and in 198 of the 200.

The prediction of 0.327 degrees from the threshold steps agrees with the 0.318 degrees of the 30 samples and the 0.309 degrees of the 200 samples within 6%, so the kit's threshold mismatch accounts for nearly all of the spacing spread, and the current-factor mismatch that the steps leave out adds little.

## Frequency plan

### Targets

The specification holds coarse code 0 at or below 250 MHz and code 31 at or above 350 MHz at fine code 8, at every corner. We aim 5% inside, at most 237 MHz at code 0 and at least 368 MHz at code 31, so that extraction and the model's error have room. Near 300 MHz the coarse step should be about 2.6% at most at tt_27C_1v80, and one fine step should move the frequency by 0.1 to 0.2% at every corner, inside the specification's 0.05 to 0.3%. Tuning is continuous at tt_27C_1v80 when fifteen fine steps cover a coarse step, that is when 15 times the smallest fine step is at least the coarse step. The other corners report the ratio.

### DAC currents

Both DACs are PMOS cascode current sources on vbp and vbpc that source into the core's NMOS diode references (MNDC for icoarse, MNDF for ifine). The coarse unit is a 4.4/1 copy of the 4/1 bias mirror device, 5.5 uA, and the base is 12 units (66 uA), so code 31 gives about 237 uA. The unit was raised from 5 uA because the buffer load left code 31 at 351.8 MHz at ss_n40C_1v62, 0.5% above the row (tuning, on a working copy before commit 53fdbb9). The fine DAC has a base of one unit and bit k has 2^k units of 6.9/2 (about 4 uA), each steered to the output while its bit is 0 and to a dump while it is 1. In the present core more latch NMOS current lowers the frequency, so the steering makes the frequency rise with the fine code, with about 68 uA at fine 0 and 5 uA at fine 15.

### Results

The figures below are on the drawn core, whose extraction carries 54 fF of wiring per ring node, with the DACs, bias and buffers as schematics.

| Figure | tt_27C_1v80 | ss_n40C_1v62 | ff_85C_1v98 |
|---|---|---|---|
| code nearest 300 MHz, frequency (osc) | 16, 303.31 MHz | 27, 300.10 MHz | 11, 304.46 MHz |
| coarse 0 and 31 at fine 8 (tuning) | 157.4, 397.3 MHz | 122.1, 316.5 MHz | 181.0, 459.8 MHz |
| coarse step near 300 MHz (fine) | 2.40% | 1.43% | 3.14% |
| smallest and largest fine step (fine) | 0.069%, 0.165% | 0.073%, 0.232% | 0.062%, 0.150% |
| fine span over one coarse step (fine) | 0.57 | 1.18 | 0.41 |
| supply current (osc) | 2.354 mA | 2.242 mA | 2.841 mA |

All figures are from CI 7676d65. Code 0 meets the 237 MHz aim at every corner, and code 31 misses the 350 MHz row at ss_n40C_1v62 with 316.5 MHz. On the schematic with 5 fF per node the same DACs gave 365.0 MHz there (tuning (CI bdbb1cf)). At code 31 both gate lines are near the rails, so the loop and run switches set the current, and the drawn wiring takes the rest (Design failures, Core). The coarse step meets the plan's 2.6% at tt and ss but is 3.1% at ff, so fifteen fine steps cover only part of a coarse step at tt and ff, and both stand on the pending list. The supply current at tt is 2.35 mA against the 2.6 mA budget, up from 1.88 mA on the schematic, since every node now also charges its 54 fF of drawn wiring, and 41 uA of it is the doubled bias mirror branch.

### The crossings

The DAC currents follow the fixed 10 uA reference, not the supply, while the charge a node needs per cycle follows its swing. Fast, hot devices at 1.62 V therefore run code 0 fastest, and slow, cold devices at 1.98 V run code 31 slowest. The project's two rows hold the tuning bench there: on the drawn core code 0 gives 175.9 MHz at ff_85C_1v98 with 1.62 V and code 31 gives 373.2 MHz at ss_n40C_1v62 with 1.98 V (tuning (CI e4b1842)), both met. With the present stage the supply matters less than the process, since the stage current is set by saturated starving devices.

Before the corners count as closed, the shortest benches of the blocks were run once outside CI at the crossings: osc (core, DACs and buffers, for frequency and duty) and startup (bias and timers) at ss_n40C_1v62 with 1.98 V and at ff_85C_1v98 with 1.62 V (`signoff sim` with `--at vdd`), and with the passives of the other extreme, high resistance and capacitance at ff_85C_1v98 and low at ss_n40C_1v62 (`tools/passive_crossing.py`). The table gives the runs on commit fe29b85, with the drawn core (its merged extraction) and the present bias:

| Case | osc code, frequency | Duty error | Startup settle | Frequency error from 50 ns |
|---|---|---|---|---|
| ss_n40C_1v62 at 1.98 V | 19, 299.38 MHz | 0.44% | 31.8 ns | 0.39% |
| ff_85C_1v98 at 1.62 V | 13, 303.84 MHz | 0.47% | 23.1 ns | 0.21% |
| ff_85C_1v98 with high resistance and capacitance | 11, 304.43 MHz | 0.18% | 27.4 ns | 0.26% |
| ss_n40C_1v62 with low resistance and capacitance | 27, 300.15 MHz | 0.85% | 30.9 ns | 0.75% |

Every case runs in order with its duty well inside 3%, settles within 50 ns and keeps its frequency within 1% from 50 ns after enable. On the drawn core with the former bias (a 40 uA mirror branch and a 290 fF hold timer, commit 240e88b) the frequency error missed at two crossings, 1.49% at ff_85C_1v98 with 1.62 V and 1.09% at ss_n40C_1v62 with low passives, as it had on the schematic of commit 12d7561 (1.33% and 1.01%); the cause and the fix are in the design failures (Bias).

## Phase noise

The estimate keeps its method. The ring term is the noise current of one starved stage at its switching point, from .noise at 1 MHz, weighted by the mean square of dphi/dq from charge injected at sixteen instants of a period into n0 (and four into n1 as a check of the rotational symmetry). Every injection run repeats the reference run from the park snapshot and the bench checks that the two agree before the pulse (Design failures, Benches), so the bench gives a figure at every corner. The injection runs are independent, and the bench runs three at a time.

The shared term is the noise of the starving currents that comes from the bias chain. The ring follows three gate lines, the NMOS line (icoarse), the filtered PMOS line (vpc) and the fine line (ifine), and they do not push the frequency equally. The bench takes a pushing gain g from two runs at 9.9 and 10.1 uA of iref, and the share of the PMOS and the fine line from runs that draw 1% of that line's current from its own diode (vpd or ifine), which moves that line alone. The NMOS line cannot be moved alone, since it feeds the PMOS diode, so its share is what is left of g. The .noise of the shared chain is then taken at the mix of the three lines' fractional currents, each weighted by its share. At tt_27C_1v80 the shares are 0.513, 0.154 and -0.009 of g = 0.658, so the unfiltered NMOS line carries 78% of the pushing.

The PMOS starving gates sit behind a low-pass in the core, 20 segments of res_high_po_0p35 of 110 um (2.2 MOhm at tt) into a 30 x 30 um MIM capacitor (1.8 pF) and the PMOS gates, a corner near 31 kHz. Its bypass is closed while run is low and for 35 to 99 ns after run rises, so the line finishes charging and takes the kick of the starting ring first. The NMOS line is not filtered. A filter of the same kind, with a PMOS bypass in its own well at icoarse, took the shared term at tt to -109.5 dBc/Hz, but no bypass released it without moving the line by a few millivolts at some corner, and one millivolt moves the ring by about 0.35% (Design failures, Core). The NMOS line's noise is cut at its sources instead. The DAC gate line keeps its low-pass in the bias, about 400 kOhm into 1.9 pF and the DAC gates, and the coarse diode MNDC is 13/3 (39 um^2). Its flicker was 41% of the shared noise with the 7.3/1.5 diode and is 18% of a total 1.1 dB lower now, about a third of what it was (pnoise on the schematics of commits cc9dcb6 and 9e5f2c6 at tt_27C_1v80). The four bias filter resistors give 46% and the DAC and reference mirrors most of the rest.

| Corner | l1m_dbc | Ring term | Shared term | Pushing gain (NMOS, PMOS, fine) | n1 against n0 (rms) |
|---|---|---|---|---|---|
| tt_27C_1v80 | -96.3 | -98.8 | -99.9 | 0.663 (0.479, 0.192, -0.008) | 1.08 |
| ss_n40C_1v62 | -103.7 | -117.2 | -103.9 | 0.557 (0.326, 0.240, -0.009) | 1.02 |
| ff_85C_1v98 | -96.0 | -103.1 | -97.0 | 0.705 (0.612, 0.100, -0.007) | 1.01 |

All in dBc/Hz at 1 MHz from 300 MHz, an impulse-sensitivity estimate on the drawn core (pnoise (CI 7676d65)), with every injection run equal to the reference to 0 mV before its pulse. The row (-95) is met at every corner with 1.0 to 8.7 dB to spare, and the stretch row (-100) at ss alone. On the schematic before the core was drawn, with the 7.3/1.5 coarse diode and the new weighting, tt gave -94.9 dBc/Hz (ring -98.0, shared -97.7), over the row, and with the 13/3 diode -95.7 dBc/Hz (pnoise on the schematics of commits cc9dcb6 and 9e5f2c6).

At ff the shared term leads, since the unfiltered NMOS line carries 87% of the pushing there. The stage noise at tt is 91% the flicker of the loop switch MNI0 (12/0.15, its two drawn fingers in the extraction), which sets the trip of the stage though not its current, and a larger loop switch costs node load and range at ss.

The check of the shared path that the design review asks for (R1) was run outside CI twice. `make modulation` modulates iref by 0.1% at 1 MHz for 4 us at tt_27C_1v80, coarse 10, and fits the frequency of every period from 1 us on. On the core of commit cc9dcb6 it gave 57.3 ppm of frequency modulation (commit ddfb9b5). The bench's first model of the shared path, which mixed the NMOS and PMOS lines with equal weights, predicted 33.0 ppm, 1.74 times (4.8 dB) too little. With each line weighted by its own pushing gain it predicts 50.8 ppm (the benches of commit 54d4eff on the same core), so the model now reads 1.13 times (1.05 dB) low. Part of that is left unexplained, and the shared term should be read with about 1 dB of doubt.

## Bias

The host's 10 uA enters MNR (8/2 diode). MNA copies 80 uA into the PMOS mirror branch, sixteen 4/1 units under sixteen 8/0.35 cascodes, and MNK 20 uA into the cascode gate diode MPK (2 x 2.4/1). The larger branch currents give the DAC gate lines eight and two times the gm of the first cut, so they recover quickly from the kick of enable. The DAC gate line vbpraw is low-passed into vbp by four res_high_po_0p35 segments (about 400 kOhm) and CF (1.9 pF to vss). Both gate capacitors go to vss, so that a supply ramp leaves the gates low and the diodes start hard.

The en pin switches the DAC outputs directly (on, onb), so the DACs charge the core's gate lines while the ring is still parked. run comes from a timer, MPT (a DAC unit) charging CT (100 fF) from en, so run stays low while en is low, while iref is absent, and for about 15 to 21 ns after both are good. When the DAC outputs switch on, the DAC gate line is pulled about 26 mV low. Through the filter alone it would take microseconds to come back, and in the first cut the ring ran 11% fast for that long (design review, R14). So a second timer (MPT2 into CT2, 395 fF) keeps the filter bypassed for 50 to 74 ns after en (61 ns at tt_27C_1v80; its threshold follows the supply, so the hold is shortest at 1.62 V), by when the line is within 0.2 mV of the diode, and the wide bypass (6/0.15 and 12/0.15, with half-size dummies that take back its channel charge at release) lets the diode restore the line first.

| Figure (startup (CI 7676d65), drawn core) | tt_27C_1v80 | ss_n40C_1v62 | ff_85C_1v98 |
|---|---|---|---|
| settle time, worst of the cleared and skewed starts | 27.0 ns | 35.6 ns | 23.0 ns |
| settle time of the supply ramp with en high | 38.1 ns | 55.5 ns | 33.6 ns |
| run after en | 17.8 ns | 22.6 ns | 15.4 ns |
| gate lines within 1% | 25.3 ns | 34.1 ns | 20.9 ns |
| largest frequency error of a period from 50 ns after en | 0.43% | 0.61% | 0.29% |

The cleared and skewed starts begin with every core node at 0 V, the PMOS gate line (vpd and vpc) too, but for the odd ring nodes of the skewed start, which start at the supply. In power-down no current reaches the coarse diode MNDC, so the coarse mirror MNMC is off, the closed bypass joins vpc to vpd, and the PMOS diode MPDC holds that line near the supply (read from the core netlist, not simulated). An enable from power-down therefore settles later than these figures.

The frequency error is the row startup_frequency of signoff/aucro.toml, held at 1% at every corner. It is met at every corner, at worst 0.61% at ss, and at the crossings (The crossings). With the 40 uA branch and the 290 fF hold timer it was 0.89, 0.98 and 0.95% (startup (CI 50b721a)). Without the second timer the bypass opened when run rose and the error was 19.3% at tt (startup, `signoff sim` on commit 0f31772 with the first-cut core), and with a narrow bypass the line was still 4.8 mV off when the filter took over, which left 3.1% at ff (Design failures, Bias). run still rises before the gate lines have settled, which the ring tolerates (it settles within 36 ns) but the plan does not, so run_before_lines stays on the pending list.

## Trim DACs

The coarse DAC (aucro_dac5) has its base (MPB, 12 units) and bits (MPU, 2^k units) under cascodes (MPBC, MPC). A bit is switched at the gate of its cascode, which goes to vbpc when the bit is set and to vdd when it is clear, so no switch sits in the output path. The output switch (MPON 40/0.15 with MNON 8/0.15) sits below the cascodes and opens in power-down, where its drop costs headroom but not accuracy. The fine DAC (aucro_dac4) steers each unit between the output cascode (MPO) and a dump cascode (MPD), so every unit draws current at every code.

## Output buffer

Each aucro_buf takes one ring node on inp and its opposite node on inn, and ph[k] follows inp. The node and its opposite ramp in mirror image, so an edge that is timed from their crossing keeps the duty cycle even where a single inverter threshold would not (a threshold 48 mV off mid-rail costs 2 to 3% of duty at ss_n40C_1v62 on a 1.2 V/ns ramp).

### How it works

The buffer is two identical halves. Inverter 1A turns inp into a and 2C turns a into c; 1B and 2D do the same from inn to b and d. A cross-coupled pair (YC, YD) joins c and d, and the driver (MP3, MN3) makes out from d. On a rising output edge inp rises and inn falls, so a falls through MN1A and b rises through MP1B. Each input inverter switches close to where its own input crosses its threshold, and the cross-coupled pair pulls c and d to one common edge, which then lies halfway between the a and b edges. A threshold error in either half therefore moves the output by less than half as much as it moves its own half, and an input threshold that sits away from the crossing moves the a and b edges in opposite directions, which cancels. c carries gate-only copies of the driver (MP3D, MN3D) so that both halves see the same load without a second switching output.

The input stage sets both the matching and the load on the ring, so it was sized first. The kit's threshold mismatch is 3.36 mV um for nfet_01v8, times its geometry factor (0.064/L + 0.992)(0.245/W + 0.965)(0.056/(WL) + 0.999), and 5.86 mV um for pfet_01v8. Within the 2.5 um^2 of gate that the core allows per pin, 0.81 um^2 of NMOS (2.7/0.3, 5.1 mV) and 1.35 um^2 of PMOS (9/0.15, 5.0 mV) give equal sigmas. The PMOS is at minimum length because a longer pfet_01v8 has a far higher threshold: with the same NMOS, going from 0.15 to 0.2 um lowers the inverter's switching point by about 90 mV. A long, weak PMOS made the b edge lag the a edge by 110 to 170 ps on a 2 V/ns ramp, so b alone set the output and the PMOS carried twice the weight of the NMOS (see Design failures). The input stage is also strong, so that a and b switch close to the input threshold rather than when their load has been charged, and both devices of each input inverter share the timing.

The second level and the cross-coupled pair are sized so that their own mismatch adds little to that of the inputs, and the driver's PMOS is three times its NMOS, which gives equal rise and fall delays at ss_n40C_1v62. With a PMOS only twice the NMOS the output rose 39 ps later than it fell at that corner, a duty error of -1.2%.

### Matching

The buffer bench (`make buffer`, outside CI) drives one buffer from two mirrored ramps, each an ideal source behind 3 kOhm into 15 fF, from 0.083 to 0.944 of the supply with a crossing at mid-rail, and loads it with 4 fF and 8 ohm of wire, one sky130_fd_sc_hd__dfxtp_1 clock pin and 20 fF, as every phase output is loaded in the top level and the bench fixture. The ramp slope is 2.0 V/ns at tt_27C_1v80, 1.2 V/ns at ss_n40C_1v62 and 3.0 V/ns at ff_85C_1v98, and the ramps repeat at 300 MHz. Every output edge is timed at vdd/2 from the crossing of the two sources, and the first period is left out.

With `--steps` the bench gives each device of a copy of the buffer in turn a threshold step of 10 mV, as a source of -10 mV in series with an NMOS gate or +10 mV with a PMOS gate. The table gives the shift of the rising edge per mV, the device's threshold sigma from the coefficients above, and their product (`make buffer` on commit 9c461d9, tt_27C_1v80). Devices below 0.1 ps are left out of the table but not of the sum.

| Device | W/L (um) | Threshold sigma | Rising edge | Edge sigma |
|---|---|---|---|---|
| MN1A (input NMOS on the rising input) | 2.7/0.3 | 5.07 mV | 0.179 ps/mV | 0.91 ps |
| MP1B (input PMOS on the falling input) | 9/0.15 | 5.04 mV | 0.202 ps/mV | 1.02 ps |
| MN1B, MP1A (the other input devices) | | 5.07, 5.04 mV | -0.067, -0.057 ps/mV | 0.34, 0.29 ps |
| MN2D (second level) | 1.4/0.4 | 6.48 mV | 0.089 ps/mV | 0.58 ps |
| MP2C (second level) | 2/0.15 | 10.70 mV | 0.034 ps/mV | 0.36 ps |
| MPYD, MNYC (cross-coupled pair) | 1.6/0.15, 0.8/0.3 | 11.96, 12.95 mV | -0.035, -0.009 ps/mV | 0.42, 0.11 ps |
| MP3 (driver) | 3.6/0.15 | 7.97 mV | 0.084 ps/mV | 0.67 ps |
| all sixteen devices, root sum of squares | | | | 1.78 ps |

One degree is 9.26 ps at 300 MHz, so one output edge has a sigma of 0.192 degrees and a spacing, the difference of two outputs, 0.272 degrees. The plan gives the buffers 0.28 degrees. `make buffer-mismatch` runs the same bench over the 30 fixed-seed mismatch samples of signoff at tt_27C_1v80, and `tools/sample_sigma.py` takes the sigma of the rising-edge delay over them. It is 1.80 ps, which is 0.275 degrees of spacing, and the duty error has a sigma of 0.09% (`make buffer-mismatch` on commit 9c461d9). The steps and the samples agree within 2%, so the threshold mismatch of the buffer accounts for nearly all of its edge spread.

These figures are the ones that the study script before this bench gave on commit 53fdbb9, whose buffer has the same devices, except the threshold sigmas of MN2D, MP2C, MPYD and MNYC, which read 0.01 mV higher now, and the edge sigma of MNYC, which is 0.11 ps rather than 0.12 ps. Both are rounding, and the sum is unchanged. The study also ran 200 samples (1.66 ps, 0.254 degrees), which the bench has not repeated.

The sensitivities scale roughly with the inverse of the node slope. The study gave a buffer spacing sigma of 0.329 degrees at 1.5 V/ns, 0.218 at 3 V/ns and 0.192 at 4 V/ns from the same sixteen steps at tt_27C_1v80. The bench steps the buffer at 2 V/ns only, so these three figures have not been rerun. The share holds only if the core keeps its crossing slope at 2 V/ns or more. On the first sizing of the core the ring nodes crossed at 4.7 V/ns rising and 3.4 V/ns falling at tt_27C_1v80, so the buffer's share there is smaller than the figure above, which holds for the 2 V/ns that the core is designed to.

### Corners

`make buffer` runs the bench at every corner and at both supply crossings, with symmetric ramps at the slopes above, with ring-like ramps whose rising and falling slopes differ and cross above mid-rail, and with symmetric ramps that cross away from mid-rail. The rows below are all from `make buffer` on commit 9c461d9. The delay is that of the rising edge from the crossing of the sources, so it includes the 3 kOhm source.

| Corner | Ramps (rise/fall, crossing) | Duty error | 10 to 90% rise/fall at the pin | Delay | Current |
|---|---|---|---|---|---|
| tt_27C_1v80 | 2.0 V/ns, mid-rail | +0.47% | 110/97 ps | 339 ps | 61.5 uA |
| ss_n40C_1v62 | 1.2 V/ns, mid-rail | -0.10% | 151/113 ps | 567 ps | 48.7 uA |
| ff_85C_1v98 | 3.0 V/ns, mid-rail | +0.89% | 108/87 ps | 277 ps | 107.9 uA |
| ss_n40C at 1.98 V | 1.2 V/ns, mid-rail | -0.08% | 104/89 ps | 400 ps | 73.2 uA |
| ff_85C at 1.62 V | 3.0 V/ns, mid-rail | +0.71% | 120/105 ps | 325 ps | 60.1 uA |
| tt_27C_1v80 | 2.4/1.7 V/ns, 0.61 vdd | -0.75% | 107/119 ps | 417 ps | 78.1 uA |
| tt_27C_1v80 | 4.7/3.4 V/ns, 0.61 vdd | -0.12% | 107/100 ps | 341 ps | 62.6 uA |
| ss_n40C_1v62 | 1.6/0.8 V/ns, 0.53 vdd | -0.42% | 151/115 ps | 731 ps | 70.1 uA |
| ss_n40C at 1.98 V | 1.6/0.8 V/ns, 0.53 vdd | -0.63% | 105/99 ps | 516 ps | 101.1 uA |
| tt_27C_1v80 | 2.0 V/ns, 0.65 vdd | -1.31% | 107/152 ps | 420 ps | 84.0 uA |
| tt_27C_1v80 | 2.0 V/ns, 0.4 vdd | +2.78% | 158/97 ps | 309 ps | 81.0 uA |
| ss_n40C_1v62 | 1.2 V/ns, 0.4 vdd | +2.05% | 174/111 ps | 504 ps | 53.5 uA |
| ff_85C_1v98 | 3.0 V/ns, 0.4 vdd | +3.42% | 155/87 ps | 235 ps | 132.0 uA |
| ss_n40C at 1.98 V | 1.2 V/ns, 0.4 vdd | +4.10% | 142/88 ps | 299 ps | 93.8 uA |
| ff_85C at 1.62 V | 3.0 V/ns, 0.4 vdd | +1.81% | 166/104 ps | 321 ps | 71.2 uA |

The first eight rows and the crossings at 0.65 and 0.4 of the supply at the three corners repeat the study's figures to the digits it gave, with two exceptions. The current at ss_n40C_1v62 is 48.7 uA where the study gave 48.8 uA, and the crossing at 0.4 of the supply gives +2.05% at ss_n40C_1v62 where the study gave +2.1%. The supply crossings with ring-like ramps or a crossing at 0.4 of the supply are new.

The current includes the flip-flop clock pin and the wire, and it grows with the time that the inputs spend between the rails, so a ring with slower edges than the core's design figure costs more. Eight buffers at tt_27C_1v80 draw 0.49 mA against the plan's 0.5 mA. The input capacitance per pin, from the charge that one rising input takes through its 3 kOhm, is 17.0 fF at tt_27C_1v80 (15.3 fF at ss_n40C_1v62 and 18.2 fF at ff_85C_1v98), so each ring node carries about 34 fF of buffer input.

The averaging works best when the two ramps cross at or above mid-rail, as on the first core (0.53 of the supply at ss_n40C_1v62 and 0.61 at tt_27C_1v80, where the rising edge is the faster one). A crossing at 0.65 of the supply costs -1.3% of duty at tt_27C_1v80, and one at 0.4 of the supply +2.05 to +3.42% at the three corners and +4.1% at ss_n40C_1v62 with 1.98 V, which is the worst case the bench runs. The study found up to +4.8% when the falling edge is the faster one, with the input inverters switching up to 190 ps apart, more than the cross-coupled pair can average, and a cross-coupled pair of 1.2/0.3 and 2.4/0.15 that kept every one of its cases within 0.85% but cost 8 uA a buffer and raised the spacing share to 0.300 degrees. The bench runs neither case, so those figures stand from the study. The core's crossing level decides which of the two pairs is used.

### In the ring

With the present core each ring node carries about 120 fF of devices, of which the two buffer inputs are 34 fF, and 54 fF of drawn wiring. The osc bench gives a duty error of 0.50%, 0.85% and 0.18% at tt, ss and ff (osc (CI e4b1842)). Over the 30 mismatch samples of the row the spacing sigma is 0.273 degrees in all, with the buffers predicted at 0.217 degrees of the 0.327 on the schematic (see Matching).

## Headroom

`make headroom` runs the headroom bench at ss_n40C_1v62 with coarse 31, at fine 0 and at fine 15, with every ring node held at mid-supply, where a starving device has the least room during a swing. It prints Vds minus Vdsat of every current source, cascode and mirror device that carries more than 0.5 uA.

The run recorded here is `make headroom` in CI e4b1842, on the schematic, since the bench finds its devices by their schematic names. Where fine 0 and fine 15 differ, both are given.

| Device | Role | Vds - Vdsat |
|---|---|---|
| MPB, MPU0 to MPU4 (aucro_dac5) | coarse base and units | 55.0 mV |
| MPBC, MPC0 to MPC4 (aucro_dac5) | coarse cascodes | 65.1 mV |
| MPB (aucro_dac4) | fine base, fine 0 and 15 | 57.6 mV, 62.8 mV |
| MPU0 to MPU3, MPO0 to MPO3 (aucro_dac4) | fine units and output cascodes at fine 0 | 126.3 mV, 159.0 mV |
| MPA, MPAC | bias mirror branch | 66.8 mV, 970.7 mV |
| MNR, MNA, MNK | reference and its copies | 630.7 mV, 233.4 mV, 103.4 mV |
| MNDC, MNDF, MPDC | core diodes | 736.3 mV, 691.1 mV, 924.9 mV |
| MNMC | core coarse mirror into the PMOS diode | 49.2 mV |
| MNS0 to MNS7, MPS0 to MPS7 | loop starving devices | 391.9 mV, 352.7 mV |
| MNLC0 to MNLC7 | latch NMOS starving devices | 391.4 mV |

Every device keeps 50 mV but MNMC, which keeps 49.2 mV. It kept 62 mV before the coarse unit was raised from 5 to 5.5 uA to lift code 31 at ss_n40C_1v62, because the larger current takes the PMOS diode, which is MNMC's drain, further from vdd, and 40.7 mV with the 7.3/1.5 coarse diode (`make headroom` on commit 2dcbd44). Widening the PMOS diode would cut the PMOS loop current by the same factor, so MNMC stays on the pending list. The starving devices keep 0.35 to 0.39 V with every node at mid-supply, where the first cut had them 0.19 to 0.27 V into triode.

## Runs outside CI

| Run | Where | Result |
|---|---|---|
| `make sensitivity` | commit 12d7561, tt_27C_1v80 | 0.327 degrees predicted (Matching) |
| `make mismatch200` | commit 53fdbb9, same core and buffers | 1.204 degrees worst, 0.309 degrees sigma (Matching) |
| osc and startup at the supply and passive crossings | commit 12d7561 | The crossings (Frequency plan) |
| `make modulation` | commit ddfb9b5, tt_27C_1v80 | 57.3 ppm against 33.0 ppm predicted with equal line weights (Phase noise) |
| `make modulation` | the benches of commit 54d4eff on the core of commit cc9dcb6 | 57.3 ppm against 50.8 ppm predicted with each line weighted by its pushing gain (Phase noise) |
| startup with filters on the NMOS line | commit 54d4eff and study copies | no bypass released cleanly at every corner (Design failures, Core) |
| tuning with wider switches and starving devices | study copies of commit 54d4eff | up to 349.1 MHz at ss code 31 with 90 fF per node (Design failures, Core) |
| `make buffer` | commit 9c461d9, three corners, both supply crossings, steps at tt_27C_1v80 | 1.78 ps edge sigma from the steps, duty within +0.89% on symmetric ramps (Output buffer) |
| `make buffer-mismatch` | commit 9c461d9, 30 samples at tt_27C_1v80 | 1.80 ps edge sigma, 0.275 degrees of spacing (Output buffer, Matching) |
| `make swing` | commit 9c461d9, ff_85C_1v98 | every node rail to rail in every cycle at coarse 0, 15 and 31 (The stage) |
| .ci/run on two cores | not run | |

`make sensitivity` and `make mismatch200` have not been repeated on the drawn core.
