# AUCRO design notes

AUCRO is a ring of eight current-starved inverters with a starved latch between every pair of opposite nodes, tuned by a 5-bit coarse DAC on the loop current and a 4-bit fine DAC on the latch current, both fed from a filtered cascode mirror of the host's 10 uA. The core is sized from the relaxation model of the reference paper. Every figure names the run that made it. The runs are small ngspice decks outside the benches, listed in the last section, and the bench figures name their bench runs.

Note that the derivations in the sections on the relaxation model, matching and the DAC currents, and the noise figures of the bias section, were made on the first sizing of the core. That sizing had reference diodes as wide as all the devices they drive, tracking devices at 0.18 of a loop device, a coarse base of 19 units and a fine DAC of 0.42/3 units on both latch sides. The core and the fine DAC have since been resized so that the ring runs in its proper mode and covers the range at all three corners (Design failures, Core). Those decks have not been rerun on the current tables. The method stands, but their figures describe the first sizing, and the sections on the DACs, the headroom and the bench results describe the current one.

## Relaxation model and the core

In the paper's generic model (A generic model for multiple phase ring oscillators with 2^n phases, section II) every loop inverter is an integrator of gain K and every latch is an inverting Schmitt trigger of hysteresis D placed between opposite nodes. The output of each block saturates at plus or minus Vsat. For N stages without mismatch the model gives f = K Vsat / ((N/4) (D + 2 Vsat)), so for eight phases

    f = K Vsat / (2 (D + 2 Vsat))

The paper derives K from the gain factor of the driving inverter over the node capacitance, and D from the ratio of the two inverter strengths. Its ratio is the external (loop) inverter over the middle (latch) inverter. We use the inverse, alpha = latch strength / loop strength, because our latch is the weaker device and the fine DAC acts on it. The paper's closed form for D assumes square-law inverters without starving devices, so we take D from the transistor ring instead.

### Mapping onto the transistors

We map the model onto the ring as follows.

- Vsat is half the supply, 0.9 V at 1.8 V.
- K Vsat is the slope of a node at its mid-supply crossing, which is what an integrator does when its input is saturated.
- D is then the value that makes the model's frequency equal to the transistor ring's.
- alpha is the starved latch current over the starved loop current on the same edge. A falling node is pulled down by the loop NMOS against the latch PMOS, and a rising node the other way round, so each edge has its own ratio and we quote their mean.

The strength of a starved inverter is its starved current, so alpha is a current ratio. The starved currents come from operating points with the ring nodes held at fixed voltages (deck op_tt_27C_1v80 and its corner copies). In the pull-up case the input of a stage is held at 0 V and its output at 0.9 V. In the pull-down case the input is at 1.8 V and the output at 0.9 V.

### Node capacitance

The node capacitance was taken from whole-oscillator transients (deck tran_tt_27C_1v80_c9_f8, tt, 27 C, 1.8 V, coarse 9, fine 8). The channel currents of the four devices that drive n0 (loop inverter 7 and latch inverter 0) were saved and divided by dV/dt at the mid crossing. That current charges everything on the node, including the Miller part of the gate-drain overlaps in real operation.

| Method (tran_tt_27C_1v80_c9_f8) | Rising edge | Falling edge |
|---|---|---|
| current over dV/dt at vdd/2 | 17.8 fF | 17.4 fF |
| charge over the 20 to 80% swing | 17.0 fF | 18.3 fF |

We use 17.6 fF. The five other tt transients (codes 0, 12 and 31 at fine 8, code 9 at fine 0 and 15) give 17.2 to 17.9 fF by the first method, so the figure does not depend on the code. Of this, 5 fF is the estimated wire in spice/aucro.spice. The rest is the drains of loop inverter i-1 and latch inverter i, the gates of loop inverter i and latch inverter i+4, the two park devices and the input gates of two buffers.

### Starved currents and alpha

The loop and latch currents at mid-swing, from op_tt_27C_1v80, are below. The loop currents are per stage and the latch currents per latch inverter (tracking share plus fine share).

| Coarse, fine | icoarse | Loop PMOS | Loop NMOS | Latch PMOS | Latch NMOS | alpha rise | alpha fall | alpha |
|---|---|---|---|---|---|---|---|---|
| 0, 8 | 95.6 uA | 10.56 uA | 11.42 uA | 3.13 uA | 2.27 uA | 0.215 | 0.274 | 0.245 |
| 9, 8 | 140.8 uA | 15.06 uA | 16.58 uA | 4.24 uA | 3.11 uA | 0.207 | 0.256 | 0.231 |
| 12, 8 | 155.9 uA | 16.52 uA | 18.28 uA | 4.61 uA | 3.39 uA | 0.205 | 0.252 | 0.229 |
| 31, 8 | 251.4 uA | 25.40 uA | 28.90 uA | 6.84 uA | 5.22 uA | 0.205 | 0.237 | 0.221 |
| 9, 0 | 140.8 uA | 15.06 uA | 16.58 uA | 4.43 uA | 3.30 uA | 0.219 | 0.267 | 0.243 |
| 9, 15 | 140.8 uA | 15.06 uA | 16.58 uA | 4.08 uA | 2.94 uA | 0.195 | 0.246 | 0.221 |

Each loop device should carry icoarse/8 (17.6 uA at code 9). The PMOS gets 15% less because its run switch and its lower Vds at mid-swing cost it Vgs and output current. The tracking devices are 0.18 of a loop device by width, but the measured share is 0.16 on the NMOS side and 0.25 on the PMOS side. The narrow devices have a higher threshold in the NMOS and a lower one in the PMOS, and the tracking devices have no run switch in series. The ratio alpha moves only from 0.245 to 0.221 over the whole coarse range, which is what the tracking share is for.

### K and D at 1.8 V

The transients at tt give the slopes and frequencies below. K follows from the slope and D from the frequency equation.

| Deck (tt, 27 C, 1.8 V) | f | Node swing | Slope rise / fall | K Vsat | K | D |
|---|---|---|---|---|---|---|
| tran_tt_27C_1v80_c0_f8 | 228.9 MHz | 0.15 to 1.71 V | 1.63 / 1.15 V/ns | 1.39 V/ns | 1.54 /ns | 1.23 V |
| tran_tt_27C_1v80_c9_f8 | 316.0 MHz | 0.14 to 1.71 V | 2.52 / 1.91 V/ns | 2.22 V/ns | 2.46 /ns | 1.71 V |
| tran_tt_27C_1v80_c12_f8 | 341.8 MHz | 0.14 to 1.71 V | 2.79 / 2.11 V/ns | 2.45 V/ns | 2.72 /ns | 1.78 V |
| tran_tt_27C_1v80_c31_f8 | 497.2 MHz | 0.13 to 1.71 V | 4.28 / 2.71 V/ns | 3.50 V/ns | 3.89 /ns | 1.72 V |
| tran_tt_27C_1v80_c9_f0 | 310.8 MHz | 0.13 to 1.71 V | 2.50 / 1.92 V/ns | 2.21 V/ns | 2.46 /ns | 1.76 V |
| tran_tt_27C_1v80_c9_f15 | 320.6 MHz | 0.15 to 1.71 V | 2.54 / 1.90 V/ns | 2.22 V/ns | 2.46 /ns | 1.66 V |

The code nearest 300 MHz at tt is 7 (296.7 MHz, interpolated between the code 0 and code 9 runs), and we take code 9 (316 MHz) as the design point, so C = 17.6 fF, K = 2.46 per ns, D = 1.71 V and alpha = 0.231 (4.3 in the paper's own ratio).

Note that K Vsat is 2.5 times the slope that the starved current alone would give (15.8 uA / 17.6 fF = 0.90 V/ns). The starving devices are large for matching, and their drains (loopp, loopn) charge to the rail while the inverter is off. When the inverter turns on, that charge is dumped onto the node, so the inverter current peaks at 51 uA (PMOS) and 70 uA (NMOS) against 15.5 uA and 16.6 uA through the starving devices (tran_tt_27C_1v80_c9_f8). The starving device then recharges its drain for the rest of the period. The charge balance still holds. The loop PMOS delivers 27.2 fC per period at a mean of 8.6 uA, close to the node's 17.6 fF times its 1.57 V swing (27.6 fC). So the frequency follows the DAC current, but K is not the starved current over C, and D stands for the time a node waits near the rail for its input (about half of each half period).

D rises with alpha, from 1.66 V at fine 15 to 1.76 V at fine 0 at code 9, about 4.5 V per unit of alpha. In frequency terms, -d ln f / d ln I_latch = 0.32. At code 0 D is lower (1.23 V) at almost the same alpha, because the edge gain is lower at small currents. D is therefore not a function of alpha alone, and the model must take K and D per code from block benches.

### How the sizes follow

The core table (xschem/cells/aucro_core.py) follows from these figures in this order. Steps 1 and 2 use the figures above, which come from the first sizing. Steps 3 to 5 give the current table, whose reasons come from the bench runs named in Design failures (Core), and its K and D have not been extracted again.

1. The node capacitance is kept small. The switching devices are minimum length (loop inverter 1.0 um NMOS and 2.0 um PMOS, the PMOS twice the NMOS for equal edges), the latch NMOS is half the loop NMOS, and the park devices are 0.42/0.15. With the buffer taps and the wire this gave 17.6 fF. The latch PMOS has since been widened to 2.0 um, so that its starving device and not the switch sets its current at ss_n40C_1v62, which adds about 1 fF.
2. The stage current follows from f. For 300 MHz with D = 1.7 V the model needs K Vsat = 2 f (D + 2 Vsat) = 2.1 V/ns, which with the edge gain of 2.5 is a starved current of 2.1 V/ns x 17.6 fF / 2.5 = 15 uA a stage.
3. The coarse NMOS diode is four loop NMOS devices wide, so each loop NMOS is biased for a quarter of the DAC current (140 uA at code 12, so 35 uA by the mirror ratio, not measured). That is more than twice the 15 uA of step 2, so the edge gain and D of the first sizing no longer hold and must be extracted again for the model. The mirror into the PMOS diode is ten devices wide and the PMOS diode four, so each loop PMOS is biased for 2.5 times the loop NMOS current. The NMOS side then sets the stage current, and at the fast corner no balanced point has both starving devices saturated, which removed the small-swing mode. The DAC span of 80 to 235 uA then covers the fast corner at code 0 and the slow corner at code 31 (tuning, CI 4af7599).
4. alpha is set by the tracking devices, 2.98/1.4 against the 8.5/1.4 loop NMOS (0.35) and 7.65/1.0 against the 30/1.0 loop PMOS (about 0.25), plus the fine share on the latch NMOS (ifine/8 a device through MNDF). The PMOS share was chosen to centre the fast corner on 300 MHz. Below about 0.25 on the NMOS side the fast corner kept the small-swing mode, and above about 0.45 the low codes stalled.
5. The starving device areas come from matching (next section): 11.9 um^2 for the loop NMOS and 30 um^2 for the loop PMOS, the areas of the first sizing. Their lengths were shortened (1.4 and 1.0 um) to keep Vdsat low at the larger PMOS current.

## Matching

### From equation (2) over all stages

Equation (2) of the paper gives the spacing of the stage that carries a mismatch. With a fractional error k in that stage's K, or d = dD / (D + 2 Vsat) in its D, its spacing is 360 / (N - (N - 1) k) or 360 (1 + d) / (N + d) degrees. To first order both move the stage's own spacing by 360 (N - 1) / N^2 times the error, which is 39.4 degrees per unit error for N = 8. The eight spacings must still add to 360 degrees, so each of the other seven moves by -39.4 / 7 = -5.6 degrees per unit error. Equation (5) describes only those seven, which is why it gives a far smaller figure and must not be used for sizing.

With independent errors of sigma_k on every stage, each spacing collects 39.4 from its own stage and 5.6 from each of the seven others, so

    sigma_spacing = sqrt(39.4^2 + 7 x 5.6^2) sigma_k = 42.1 sigma_k degrees

The core's share of the spacing budget is 0.35 degrees (0.45 in all, 0.28 for the buffers), so sigma_k must stay below 0.35 / 42.1 = 0.83%, which we round to 0.8%.

### Pelgrom estimate of sigma_k

The kit gives 3.36 mV um for nfet_01v8 and 5.86 mV um for pfet_01v8, and the nfet value carries a geometry factor of 1.5 to 1.8, so sigma_VT = A / sqrt(W L) with A = 5.04 to 6.05 mV um for the nfet. A threshold error moves the current by (gm/I) sigma_VT. The kit figures cover the threshold only, so current-factor mismatch is not counted. The gm/I values are those of op_tt_27C_1v80 at coarse 9, fine 8. Every node rises once and falls once a period and each buffer crossing takes one rising and one falling node, so we take a stage's k as the mean of its pull-up and pull-down errors. The reference diodes are eight or sixteen devices wide, and their error is common to all stages, so it does not move the spacing.

| Device (per stage) | W/L | Area | sigma_VT | gm/I | sigma of current |
|---|---|---|---|---|---|
| MNS loop starving | 6/2 | 12 um^2 | 1.46 to 1.75 mV | 9.45 /V | 1.37 to 1.65% |
| MPS loop starving | 20/1.5 | 30 um^2 | 1.07 mV | 10.06 /V | 1.08% |
| MNLC latch tracking | 1.1/2 | 2.2 um^2 | 3.40 to 4.08 mV | 9.32 /V | 3.2 to 3.8% |
| MNLF latch fine | 1/1 | 1 um^2 | 5.04 to 6.05 mV | 18.14 /V | 9.1 to 11.0% |
| MPLC latch tracking | 3.6/1.5 | 5.4 um^2 | 2.52 mV | 8.76 /V | 2.21% |
| MPLF latch fine | 2/1 | 2 um^2 | 4.14 mV | 15.42 /V | 6.39% |

The loop pair gives k = sqrt(1.37^2 + 1.08^2) / 2 = 0.87% to 0.99%. Each latch inverter's current is the current-weighted sum of its tracking and fine devices, 3.0 to 3.6% on the NMOS side and 2.1% on the PMOS side, so its mean error is 1.8 to 2.1%. Through the fine-run sensitivity of 0.32 this is a d of 0.59 to 0.67%. Together

    sigma_k = sqrt(0.87^2 + 0.59^2) = 1.05% to sqrt(0.99^2 + 0.67^2) = 1.19%

for geometry factors of 1.5 and 1.8. The table's starving devices miss the 0.8% by a factor of 1.26 to 1.43 in sigma, and the model puts the core's spacing sigma at 0.44 to 0.50 degrees against 0.35. Holding 0.8% at the same gm/I needs every starving area 1.6 to 2.1 times larger, for example 19 to 25 um^2 for the loop NMOS and 48 to 62 um^2 for the loop PMOS. That also scales the gate-line capacitance that the DACs charge at enable.

### Check against the transistor ring

The model knows only K and D. To see how the transistor ring responds, single errors were put into stage 0 as gate offsets (a threshold error without a change of capacitance) and the eight spacings were measured from the crossings of n[5k] against n[5k+4], as the buffers sense them, at tt, coarse 9, fine 8. By rotational symmetry every stage answers the same way, so with independent errors on every stage the sigma of a spacing is the error sigma times the root sum of squares of the one-stage response.

| Deck (tran_tt_27C_1v80_c9_f8_...) | Error in stage 0 | Response, root sum of squares | Sigma of the error | Spacing sigma |
|---|---|---|---|---|
| loop2pct | loop starving pair +2% | 28.4 degrees per unit k | 0.87 to 0.99% | 0.25 to 0.28 degrees |
| latch5pct | latch 0 starving devices +5% | 4.1 degrees per unit error | 1.8 to 2.1% | 0.08 to 0.09 degrees |
| mni10mv | loop inverter NMOS, 10 mV | 0.026 degrees per mV | 13.0 to 15.6 mV | 0.33 to 0.40 degrees |
| mpi10mv | loop inverter PMOS, 10 mV | 0.076 degrees per mV | 10.7 mV | 0.81 degrees |
| latchofs10mv | latch inverter input, 10 mV on both devices | 0.026 degrees per mV | about 12 to 13 mV | about 0.3 degrees |

The transistor ring is gentler than the model for the starving devices (28.4 against 42.1 per unit k), because each buffer crossing averages two nodes and the latches share the error. On that basis the starving devices alone would hold the 0.35 degrees (0.26 to 0.29 degrees). The model, however, has no term for the thresholds of the 0.15 um switching devices, and they dominate. Their sigma_VT is 10.7 mV for the 2/0.15 PMOS and 13 to 16 mV for the 1/0.15 NMOS, and a threshold error shifts an edge by sigma_VT over the slope of the input, about 5 ps for 10 mV. The loop inverter PMOS alone gives 0.81 degrees, and all the entries together give about 0.96 to 1.01 degrees. At that sigma the 2 degree row would fail almost every seed set, so the switching devices need more area (or a design whose edges depend less on their thresholds) before the spacing can close. The latch inverter entry offsets both of its devices together, so it is only approximate.

On the current tables the 30-sample mismatch run gives a largest spacing error of 5.02 degrees (sample 20), with 29 of the 30 samples above 2 degrees (osc (CI 4af7599)), which agrees with the inverter devices dominating. The one-stage sigma_k block bench has not been built.

## Frequency plan

### Targets

The specification holds coarse code 0 at or below 250 MHz and code 31 at or above 350 MHz at fine code 8, at every corner. We aim 5% inside, at most 237 MHz at code 0 and at least 368 MHz at code 31, so that extraction and the model's error have room. Near 300 MHz the coarse step should be about 2.6% at most at tt_27C_1v80, and one fine step should move the frequency by 0.1 to 0.2% at every corner, inside the specification's 0.05 to 0.3%. Tuning is continuous at tt_27C_1v80 when fifteen fine steps cover a coarse step, that is when 15 times the smallest fine step is at least the coarse step. The other corners report the ratio.

### DAC currents

The DACs are scaled copies of the bias mirror device (4/1 PMOS at 5 uA). The currents from the cell tables and from op_tt_27C_1v80 are below.

| Quantity | Cell table | op_tt_27C_1v80 |
|---|---|---|
| coarse base (code 0) | 19 units, 95 uA | 95.6 uA |
| coarse unit | 4/1, 5 uA | 5.03 uA |
| coarse code 31 | 250 uA | 251.4 uA |
| fine base (code 15) | one 4/1 unit, 5 uA | 5.03 uA |
| fine unit | 0.42/3, 0.18 uA | 0.38 uA |
| fine code 8 | 6.2 uA | 7.69 uA |
| fine code 0 | 7.6 uA | 10.73 uA |

Note that the fine unit gives about twice its width-to-length share, because the 0.42 um PMOS has a lower threshold than the 4 um mirror device (the kit's narrow-width effect). Each latch fine device carries ifine/16, so one fine step is 0.024 uA on about 3.7 uA of latch current.

### Results at tt

From the tt transients above, code 0 runs at 228.9 MHz and code 31 at 497.2 MHz, which meets both targets at tt with 3.5% margin at code 0. The frequency rises as I^0.83 from code 0 to 9 and as I^0.77 from 9 to 12, so near 300 MHz (code 7, about 131 uA) one coarse step of 5 uA moves the frequency by (0.77 to 0.83) x 5 / 131 = 2.9 to 3.2%, above the 2.6% aim. At code 9 the fine code moves the frequency from 310.8 MHz (fine 0) to 320.6 MHz (fine 15), 3.1% over fifteen steps or 0.21% a step, just above the 0.2% aim and inside the specification. Fifteen fine steps then cover about 1.0 coarse step, so continuity at tt has no margin. A fine step near 0.15% with full cover would need a coarse step of 2.25% or less, a coarse unit of about 3.7 uA, which moves code 31 to about 430 MHz at tt.

The bench figures on the current tables are below. They come from the run CI 4af7599 (`.ci/run` on commit 4af7599), and the tuning table is that run's tuning bench at fine code 8. Code 0 meets the 237 MHz aim at every corner but the fast crossing, and code 31 misses the 368 MHz aim at the slow corner by 1.5% while it meets the 350 MHz row. Fifteen fine steps no longer cover a coarse step, which is on the pending list.

| Figure | Value |
|---|---|
| code nearest 300 MHz and its frequency, tt / ss / ff | 12, 299.05 MHz / 19, 297.61 MHz / 8, 300.00 MHz (osc (CI 4af7599)) |
| coarse step near 300 MHz, tt / ss / ff | 2.51% / 2.26% / 3.43% (fine (CI 4af7599)) |
| smallest and largest fine step, tt_27C_1v80 | 0.091% and 0.119% (fine (CI 4af7599)) |
| smallest and largest fine step, ss_n40C_1v62 | 0.069% and 0.104% (fine (CI 4af7599)) |
| smallest and largest fine step, ff_85C_1v98 | 0.121% and 0.194% (fine (CI 4af7599)) |
| fine span over one coarse step, tt / ss / ff | 0.60 / 0.54 / 0.63 (fine (CI 4af7599)) |

| Corner | Code 0, fine 8 | Code 31, fine 8 |
|---|---|---|
| tt_27C_1v80 | 200.3 MHz | 437.6 MHz |
| ss_n40C_1v62 | 162.7 MHz | 373.4 MHz |
| ff_85C_1v98 | 204.2 MHz | 503.5 MHz |
| ff_85C_1v98 at 1.62 V | 241.9 MHz | 533.9 MHz |
| ss_n40C_1v62 at 1.98 V | 172.7 MHz | 377.0 MHz |

### The crossings

The DAC currents follow the fixed 10 uA reference, not the supply. Over the five conditions of op_*, icoarse at code 0 stays within 91.8 uA (ss, -40 C, 1.62 V) and 98.0 uA (ff, 85 C, 1.98 V), and at code 31 within 241.5 and 257.9 uA. The charge that a node needs per cycle follows its swing, though, and its edges follow the process. In the locked corners the two effects partly cancel, because fast devices come with the high supply and slow devices with the low one. At the crossings they add. Fast, hot devices at 1.62 V see the same current with the smallest swing, so code 0 is at its fastest there. Slow, cold devices at 1.98 V need the largest swing at the same current, so code 31 is at its slowest.

Two transients at the crossings show how far apart these are.

| Deck | Condition | f | Node swing | Against |
|---|---|---|---|---|
| tran_ff_85C_1v62_c0_f8 | ff, 85 C, 1.62 V, code 0 | 506 MHz | 0.44 to 1.46 V | at most 237 MHz |
| tran_ss_n40C_1v98_c31_f8 | ss, -40 C, 1.98 V, code 31 | 310 MHz | 0.03 to 1.93 V | at least 368 MHz |

At the fast crossing the nodes no longer reach the rails and the ring runs in a fast low-swing regime, so the figure is not a simple scaling of the tt one. Taken together, code 0 runs 2.2 times faster there than at tt and code 31 runs 0.62 times as fast at the slow crossing. A fixed reference would need a coarse span of about 1.55 x 2.2 / 0.62 = 5.5 to 1 at tt, against 2.2 to 1 now, and 31 steps of at least 5.7% each, which is incompatible with the coarse step and fine cover above. The crossings need a reference that follows the swing and the process, and on these figures resizing the DACs alone cannot close them.

## Bias

### Reference and cascode gate pair

The host's 10 uA enters MNR (8/2 diode). MNA and MNK, the same size, copy it into the PMOS mirror branch and into the cascode gate diode. The mirror branch is two DAC units (MPA, 2 x 4/1) under two DAC cascodes (MPAC, 2 x 8/0.35), so that the branch sits at the DAC drain voltage and its 5 uA a unit matches the DAC units. The cascode gate vbpc comes from MPK (2/1 diode) at 10 uA. It is a low-voltage cascode gate, sized so that the units keep at least 50 mV over Vdsat at ss_n40C_1v62 with -40 C thresholds, which the headroom bench checks (see Headroom). At tt vbp is 0.62 V and vbpc 0.44 V (op_tt_27C_1v80). The gate capacitors go to vss, so that a supply ramp leaves the gates low and the diodes start hard (Design failures, Bias).

### Filter and its noise

The gate line vbp is low-passed by four res_high_po_0p35 segments of 110 um (about 123 kOhm each by the kit's resistance formula, 492 kOhm in all) into CF (30 x 30 um MIM, 1.9 pF) and the gates of both DACs. The corner is 101.5 kHz and the gain at 1 MHz is 0.102 (deck ac_bias_tt_27C_1v80). The cascode gate vbpc has 0.5 pF (CK) and no resistor.

The filter is there for the shared term of the phase noise. Noise on the bias chain moves every stage together, so it appears as frequency modulation with L = 10 log10((f0/fm)^2 (d ln f / d ln I)^2 S_I/I^2 / 2). The tt coarse runs give d ln f / d ln I of about 0.8. Unfiltered, the thermal noise of the reference diode (gm/I 13.4 per volt, gamma of 2/3) alone would give about -94 dBc/Hz at 1 MHz from 300 MHz, and the filter takes that to about -114 dBc/Hz. At 1 MHz the .noise run (deck noise_bias_tt_27C_1v80, coarse 9, fine 8) gives 42.2 nV per root Hz on vbpraw and 4.3 nV on vbp. Behind the filter, the DAC units, the cascodes and the core mirrors are not filtered, and the gate lines of the starving devices carry 9.8 nV (icoarse) and 12.5 nV (vpc) per root Hz. With the starving gm/I that is a fractional current noise of 9.3e-8 and 1.25e-7 per root Hz on the NMOS and PMOS sides. Giving each side half of the pushing gain, the shared term comes to about -95 dBc/Hz if the two sides are correlated and about -98 dBc/Hz if they are not. Both are well above the -105 dBc/Hz that we budget for the shared term, so the unfiltered devices behind the filter, not the reference, set this term.

The two model sets behave differently here. With the plain kit library used by the design-note decks, the noise on vbp was exactly that of vbpraw times the filter gain, so those decks give the poly resistors no thermal noise. Their true thermal noise at vbp would be about 9.2 nV per root Hz at 1 MHz, twice what the deck shows, and by itself worth about -97 dBc/Hz. With the combined models that signoff supplies, the resistors do make noise in .noise, and the pnoise bench fails if any filter resistor makes none. There the four filter resistors give 41% of the shared current noise (pnoise, tt_27C_1v80). The bench gives -84.1 dBc/Hz in all at tt_27C_1v80, with a ring term of -84.6 and a shared term of -93.6 dBc/Hz (pnoise (CI 4af7599)), and no figure at the other two corners, where its restart does not join the saved waveform.

### Enable and start-up timer

The en pin drives two inverters that make onb and on, and these switch the DAC outputs directly. The DACs therefore start charging the core's gate lines as soon as en rises, while the ring is still parked. This is the early enable. The internal run comes from a timer. MPT, a DAC unit on vbpraw, charges CT (7 x 7 um MIM, 100 fF) through MPTS while en is high, and MNTR holds the timer at 0 V while en is low. A long inverter (TH) senses the timer and two drivers make run and runb for the sixteen stage switches, the park devices and the filter bypass. Because the timer current is a copy of the reference, run stays low while en is low, while iref is absent (no current reaches MPT) and for about 18 ns after both are good (100 fF to the threshold at 5 uA). While run is low the filter resistor is bypassed by a transmission gate (MNBY, MPBY), so that power-up and enable do not wait on its time constant.

The gate lines are large. The icoarse line carries about 300 um^2 of NMOS gate and the vpc line about 520 um^2 of PMOS gate, roughly 2.6 pF and 4.4 pF at 8.4 fF/um^2. The vpc line starts near vdd and must fall about 1.2 V at enable, which takes about 38 ns at the full 140 uA, so the startup bench must show that the lines have settled when run rises. On the current tables run rises 15.7, 19.7 and 13.7 ns after en at tt, ss and ff, while the gate lines reach 1% of their final values only after 31.1, 32.7 and 22.9 ns (startup (CI 4af7599)). So run still rises before the lines have settled, and the ring settles in 23.7, 23.6 and 21.5 ns (worst of the cleared and skewed starts) against the 50 ns row.

## Trim DACs

Both DACs are PMOS cascode current sources on vbp and vbpc that source into the core's NMOS diode references (MNDC for icoarse, MNDF for ifine). The NMOS diodes need only about 0.75 V, which leaves the rest of the supply for a unit, its cascode and a switch even at ss_n40C_1v62. From the coarse diode an NMOS mirror (MNMC, ten loop NMOS devices wide against a diode of four) feeds a PMOS diode (MPDC, four loop PMOS devices wide), so the loop PMOS carries 2.5 times the current of the loop NMOS. The fine current reaches the latch NMOS starving devices alone, through MNDF.

### Coarse DAC (aucro_dac5)

A base of 16 units (MPB, 16 x 4/1, with MPBC, 16 x 8/0.35) gives about 80 uA at code 0, and bit k adds 2^k units of 5 uA. A bit is switched at the gate of its cascode (MPC), which goes to vbpc through MNG when the bit is set and to vdd through MPG when it is clear, so no switch sits in the output path. The output switch (MPON 40/0.15 with MNON 8/0.15) sits below the cascodes, between their joined drains and iout, and opens in power-down. There its drop costs headroom but not accuracy, while a switch in the sources would take Vgs from every unit.

### Fine DAC (aucro_dac4)

A base of one 4/1 unit gives 5 uA. Bit k has 2^k units of 2.3/2 (about 1.4 uA each), each with two cascodes of 4.6/0.35, one to the output (MPO) and one to a dump node (MPD). The bit steers its units at the cascode gates. While the bit is 1 the output cascode gate is at vbpc and the dump cascode gate at vdd, and a clear bit swaps them. The fine current feeds the latch NMOS starving devices alone, where more current raises the frequency, so the frequency rises with the code, and every unit draws current from the mirror at every code. The output switch (MNON 2/0.15, MPON 8/0.15) and the dump switch to vss (MNDUMP 1/0.15) both open in power-down.

## Output buffer

Each aucro_buf takes one ring node on inp and its opposite node on inn, and ph[k] follows inp. The node and its opposite ramp in mirror image, so an edge that is timed from their crossing keeps the duty cycle even where a single inverter threshold would not (a threshold 48 mV off mid-rail costs 2 to 3% of duty at ss_n40C_1v62 on a 1.2 V/ns ramp).

### How it works

The buffer is two identical halves. Inverter 1A turns inp into a and 2C turns a into c; 1B and 2D do the same from inn to b and d. A cross-coupled pair (YC, YD) joins c and d, and the driver (MP3, MN3) makes out from d. On a rising output edge inp rises and inn falls, so a falls through MN1A and b rises through MP1B. Each input inverter switches close to where its own input crosses its threshold, and the cross-coupled pair pulls c and d to one common edge, which then lies halfway between the a and b edges. A threshold error in either half therefore moves the output by less than half as much as it moves its own half, and an input threshold that sits away from the crossing moves the a and b edges in opposite directions, which cancels. c carries gate-only copies of the driver (MP3D, MN3D) so that both halves see the same load without a second switching output.

The input stage sets both the matching and the load on the ring, so it was sized first. The kit's threshold mismatch is 3.36 mV um for nfet_01v8, times its geometry factor (0.064/L + 0.992)(0.245/W + 0.965)(0.056/(WL) + 0.999), and 5.86 mV um for pfet_01v8. Within the 2.5 um^2 of gate that the core allows per pin, 0.81 um^2 of NMOS (2.7/0.3, 5.1 mV) and 1.35 um^2 of PMOS (9/0.15, 5.0 mV) give equal sigmas. The PMOS is at minimum length because a longer pfet_01v8 has a far higher threshold: with the same NMOS, going from 0.15 to 0.2 um lowers the inverter's switching point by about 90 mV. A long, weak PMOS made the b edge lag the a edge by 110 to 170 ps on a 2 V/ns ramp, so b alone set the output and the PMOS carried twice the weight of the NMOS (see Design failures). The input stage is also strong, so that a and b switch close to the input threshold rather than when their load has been charged, and both devices of each input inverter share the timing.

The second level and the cross-coupled pair are sized so that their own mismatch adds little to that of the inputs, and the driver's PMOS is three times its NMOS, which gives equal rise and fall delays at ss_n40C_1v62. With a PMOS only twice the NMOS the output rose 39 ps later than it fell at that corner, a duty error of -1.2%.

### Matching

The buffer study bench (bufstudy.py) drives one buffer from two mirrored ramps, each an ideal source behind 3 kOhm into 15 fF, from 0.083 to 0.944 of the supply with a crossing at mid-rail, and loads it with 4 fF and 8 ohm of wire, one sky130_fd_sc_hd__dfxtp_1 clock pin and 20 fF. The ramp slope is 2.0 V/ns at tt_27C_1v80, 1.2 V/ns at ss_n40C_1v62 and 3.0 V/ns at ff_85C_1v98. The rising edge of the output at vdd/2 is timed from the crossing of the two sources.

In a copy of the netlist each device in turn got a threshold step of 10 mV, as a source of -10 mV in series with an NMOS gate or +10 mV with a PMOS gate (bufsens.py). The table gives the shift of the rising edge per mV, the device's threshold sigma from the coefficients above, and their product. Devices below 0.1 ps are left out of the table but not of the sum.

| Device | W/L (um) | Threshold sigma | Rising edge | Edge sigma |
|---|---|---|---|---|
| MN1A (input NMOS on the rising input) | 2.7/0.3 | 5.07 mV | 0.179 ps/mV | 0.91 ps |
| MP1B (input PMOS on the falling input) | 9/0.15 | 5.04 mV | 0.202 ps/mV | 1.02 ps |
| MN1B, MP1A (the other input devices) | | 5.07, 5.04 mV | -0.067, -0.057 ps/mV | 0.34, 0.29 ps |
| MN2D (second level) | 1.4/0.4 | 6.47 mV | 0.089 ps/mV | 0.58 ps |
| MP2C (second level) | 2/0.15 | 10.69 mV | 0.034 ps/mV | 0.36 ps |
| MPYD, MNYC (cross-coupled pair) | 1.6/0.15, 0.8/0.3 | 11.95, 12.94 mV | -0.035, -0.009 ps/mV | 0.42, 0.12 ps |
| MP3 (driver) | 3.6/0.15 | 7.97 mV | 0.084 ps/mV | 0.67 ps |
| all sixteen devices, root sum of squares | | | | 1.78 ps |

One degree is 9.26 ps at 300 MHz, so one output edge has a sigma of 0.192 degrees and a spacing, the difference of two outputs, 0.272 degrees. The plan gives the buffers 0.28 degrees. The same bench with the kit's mismatch models (bufmc.py, MC_MM_SWITCH=1 and seeds 1 to 30) gives an edge sigma of 1.80 ps, which is 0.275 degrees of spacing, and seeds 1 to 200 give 1.66 ps and 0.254 degrees. The duty error moves by 0.1% (sigma) over the same samples.

The sensitivities scale roughly with the inverse of the node slope. The same sixteen steps at tt_27C_1v80 give a buffer spacing sigma of 0.329 degrees at 1.5 V/ns, 0.218 at 3 V/ns and 0.192 at 4 V/ns, so the share holds only if the resized core keeps its crossing slope at 2 V/ns or more. On the first sizing of the core the ring nodes crossed at 4.7 V/ns rising and 3.4 V/ns falling at tt_27C_1v80, so the buffer's share there is smaller than the figure above, which holds for the 2 V/ns that the core is designed to.

### Corners

The study bench at each corner and crossing, with symmetric ramps at the slopes above and with ring-like ramps whose rising and falling slopes differ and cross above mid-rail:

| Corner | Ramps (rise/fall, crossing) | Duty error | 10 to 90% rise/fall at the pin | Current |
|---|---|---|---|---|
| tt_27C_1v80 | 2.0 V/ns, mid-rail | +0.47% | 110/97 ps | 61.5 uA |
| ss_n40C_1v62 | 1.2 V/ns, mid-rail | -0.10% | 151/113 ps | 48.8 uA |
| ff_85C_1v98 | 3.0 V/ns, mid-rail | +0.89% | 108/87 ps | 107.9 uA |
| ss_n40C at 1.98 V | 1.2 V/ns, mid-rail | -0.08% | 104/89 ps | 73.2 uA |
| ff_85C at 1.62 V | 3.0 V/ns, mid-rail | +0.71% | 120/105 ps | 60.1 uA |
| tt_27C_1v80 | 2.4/1.7 V/ns, 0.61 vdd | -0.75% | 107/119 ps | 78.1 uA |
| tt_27C_1v80 | 4.7/3.4 V/ns, 0.61 vdd | -0.12% | 107/100 ps | 62.6 uA |
| ss_n40C_1v62 | 1.6/0.8 V/ns, 0.53 vdd | -0.42% | 151/115 ps | 70.1 uA |

The current includes the flip-flop clock pin and the wire, and it grows with the time that the inputs spend between the rails, so a ring with slower edges than the core's design figure costs more. Eight buffers at tt_27C_1v80 draw 0.49 mA against the plan's 0.5 mA. The input capacitance per pin, from the charge that one rising input takes, is 17.0 fF at tt_27C_1v80 (15.3 fF at ss_n40C_1v62 and 18.2 fF at ff_85C_1v98), so each ring node carries about 34 fF of buffer input.

The averaging works best when the two ramps cross at or above mid-rail, as on the first core (0.53 of the supply at ss_n40C_1v62 and 0.61 at tt_27C_1v80, where the rising edge is the faster one). With both ramps at 2 V/ns crossing at 0.65 of the supply the duty error is -1.3% at tt_27C_1v80, and a crossing at 0.4 of the supply gives +2.8%, +2.1% and +3.4% at tt, ss and ff, and up to +4.8% when the falling edge is the faster one. The input inverters then switch up to 190 ps apart, more than the cross-coupled pair can average. A cross-coupled pair of 1.2/0.3 and 2.4/0.15 keeps every one of these cases within 0.85%, but costs 8 uA a buffer and raises the spacing share to 0.300 degrees, so the core's crossing level decides which of the two is used.

### In the ring

With the first core each ring node gains about 34 fF from its two buffer inputs, against about 14 fF of its own, and the osc search no longer reaches 300 MHz at any corner. At coarse code 31 and fine code 8 the ring runs at 128 to 153 MHz, and the outputs are in order at every corner and crossing with a duty error of 0.41% (tt_27C_1v80), 0.09% (ss_n40C_1v62), 0.52% (ff_85C_1v98), 0.27% (ss_n40C at 1.98 V) and 0.15% (ff_85C at 1.62 V). Over the 30 mismatch samples of the osc bench at tt_27C_1v80, at the same codes (134 to 150 MHz), the largest spacing error is 2.01 degrees (one sample over 2) and the spacing sigma over all 240 spacings is 0.76 degrees, which includes the first core's own mismatch. These runs are copies of the osc search decks with the codes and stop time changed (ringrun.py), measured by the aucro package from 25 ns to 60 ns.

## Headroom

`make headroom` runs the headroom bench at ss_n40C_1v62 with coarse 31, once at fine 0 and once at fine 15. Fine 15 gives the largest fine current now that the fine units feed the latch NMOS and are steered to the output while their bit is set. The bench prints Vds minus Vdsat of every current source, cascode and mirror device that carries more than 0.5 uA. Its operating point is the ring's metastable point, with every ring node at its switching point (0.75 V), which is where a starving device has the least room during a swing. The run recorded here is `signoff sim signoff/aucro.toml headroom --corner ss_n40C_1v62` on the current tables (folder build/signoff/headroom). The table gives the fine 15 case. At fine 0 the fine base keeps 81.4 mV, and every other figure of the table is the same to 0.1 mV.

| Device | Role | Vds - Vdsat |
|---|---|---|
| MPB, MPU0 to MPU4 (aucro_dac5) | coarse units | 76.7 mV |
| MPBC, MPC0 to MPC4 (aucro_dac5) | coarse cascodes | 115.4 mV |
| MPB, MPU0 to MPU3 (aucro_dac4) | fine base and units | 77.5 mV, 116.8 mV |
| MPBC, MPO0 to MPO3 (aucro_dac4) | fine cascodes | 162.0 mV, 145.5 mV |
| MPA, MPAC | bias mirror branch | 86.7 mV, 950.5 mV |
| MNR, MNA, MNK | reference and its copies | 630.7 mV, 233.8 mV, 79.4 mV |
| MNDC, MNDF, MPDC | core diodes | 672.1 mV, 674.3 mV, 1166.2 mV |
| MNMC | core coarse mirror into the PMOS diode | -9.9 mV |
| MNS0 to MNS7 | loop NMOS starving devices | -187.3 mV |
| MPS0 to MPS7 | loop PMOS starving devices | -269.1 mV |
| MPLC0 to MPLC7 | latch PMOS starving devices | -271.9 mV |

Every DAC and bias device keeps more than 50 mV. Three groups do not. MNMC is 10 mV into triode, because the PMOS diode it feeds sits low at the slow corner, so the PMOS starving current is a little below its design value there. The starving devices are in triode at the metastable point. For the PMOS side this is by design, because the loop PMOS is biased for 2.5 times the NMOS current and the NMOS starving device sets the current of a switching stage. For the NMOS side it means that the minimum-length inverter devices, not the starving devices, limit the stage current at the switching point at this corner. The tuning bench still reaches 372 MHz at code 31 there (tuning, ss_n40C_1v62, on these tables), so this costs range but does not break a row.

## Runs behind these notes

The runs below are small ngspice decks that are not part of the repository. Each one includes the kit's models through `.lib /opt/pdk/sky130A/libs.tech/ngspice/sky130.lib.spice` at the process named, the cell netlists written from the current cell tables in the same form as xschem's output, spice/aucro.spice (or a copy with current meters on the DAC outputs and, for the operating points, voltage sources that hold the ring nodes) and benches/fixture.spice. Each ran single-threaded. The transients last 25 ns from the park snapshot of the osc bench and are measured from 10 or 12 ns.

| Deck | Conditions | What it gives |
|---|---|---|
| op_tt_27C_1v80 | tt, 27 C, 1.8 V | DAC currents, starved currents, gm/I and Vdsat at mid-swing, coarse 0, 8, 9, 12, 31 and fine 0, 8, 15 |
| op_ss_n40C_1v62, op_ff_85C_1v98 | the two other locked corners | the same |
| op_ff_85C_1v62, op_ss_n40C_1v98 | the two crossings | the same |
| tran_tt_27C_1v80_c0_f8, _c9_f8, _c12_f8, _c31_f8, _c9_f0, _c9_f15 | tt, 27 C, 1.8 V | frequency, node capacitance, slopes, charge per period, phases |
| tran_ff_85C_1v62_c0_f8 | ff, 85 C, 1.62 V, code 0 | frequency and swing at the fast crossing |
| tran_ss_n40C_1v98_c31_f8 | ss, -40 C, 1.98 V, code 31 | frequency and swing at the slow crossing |
| tran_tt_27C_1v80_c9_f8_loop2pct, _latch5pct, _mni10mv, _mpi10mv, _latchofs10mv | tt, 27 C, 1.8 V | spacing response to one stage error |
| ac_bias_tt_27C_1v80 | tt, 27 C, 1.8 V | filter corner and gain at 1 MHz |
| noise_bias_tt_27C_1v80 | tt, 27 C, 1.8 V, coarse 9, fine 8 | gate-line noise at 1 MHz |

No bench was run for these notes (osc, tuning, fine, startup, pnoise, headroom and mismatch are the placeholders above), and no Monte Carlo run was made. Every figure here is on the schematic with the estimated wire loads, because the core is not drawn yet.
