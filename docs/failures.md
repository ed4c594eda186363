# Design failures

Each entry is a failure met while building AUCRO, with its cause and the fix. The runs named are `signoff sim` runs of the bench at the corner given, on the schematic.

## Core

**Frequency sublinear in the coarse current.** With each reference diode as wide as one starving device, the gate lines moved over a wide range and the frequency rose far less than the current. Cause: the diode ran at eight times the current density of the devices it drove. Fix: each reference was made as wide as all the devices it drives (eight loop devices for the coarse pair, sixteen latch devices for the fine pair). The small-swing failure below later set the coarse diode at four loop devices.

**Stall and wrong mode at the ends of the latch ratio.** With the latch starved from the fine line alone, alpha moved with the coarse code. Above a latch-to-loop current ratio of about 0.37 the ring slowed to a stall, and below about 0.15 it started in a wrong mode or held the static pattern. Fix: most of the latch current comes from the coarse lines through the TRACK devices, so alpha follows the coarse code, and the fine DAC adds a small part. The share was 0.18 of a loop device at first and is now 0.35 of the loop NMOS (see the small-swing mode below).

**Frequency drift after release.** With references four devices wide the frequency rose from 301 to 316 MHz over the first 50 ns of an osc run, because the gate lines recovered slowly from the kick of the first edges. Fix: the references were widened to eight and sixteen devices, which makes the diode gm higher, and osc measures from 12 ns. The remaining drift is 0.3% between 10 and 30 ns at code 9 (osc, tt_27C_1v80).

**Code 0 near stall at the fast corner.** With a fine DAC base of 15 uA the latch current was large against the loop current at low codes, and coarse code 0 ran at 78 MHz at ff_85C_1v98 (tuning) against 734 MHz at code 15. The fine base was cut to 5 uA and the TRACK share raised from 0.15 to 0.18, which moved code 0 to 105 MHz there but left the next failure.

**Small-swing mode at the fast corner.** With equal loop PMOS and NMOS currents the ring had two oscillations at ff_85C_1v98. The intended mode swung rail to rail but was slow (108 MHz at code 0). After a few periods it dropped into a small-swing mode (every node between 0.6 and 1.75 V, 600 to 800 MHz, barely following the code), and with the latch at 0.18 of the loop it then froze in the static pattern (osc and tuning at ff_85C_1v98, and the waveforms of the core study runs). Cause: at the balanced point, with every node mid-rail, both starving devices were just saturated at ff, so each stage was a biased amplifier of high gain and the ring could run as a linear ring. Raising the latch ratio alone (0.25 to 0.55) either kept the fast mode or stalled the low codes, and wider or longer inverters made the ring far too slow at tt. Fix: the loop PMOS is biased for 2.5 times the loop NMOS current (coarse diode four loop NMOS wide, mirror ten wide, PMOS diode four wide), so that no balanced point has both starving devices saturated, the tracking share was raised to 0.35 of the loop NMOS and about 0.25 of the loop PMOS, and the latch PMOS was widened to 2 um. The ring now runs one mode at every corner (osc gives codes 12, 19 and 8 at tt, ss and ff, all within 294 to 306 MHz).

**Fine trim that cancelled itself.** With the fine current on both latch sides, the fine span at tt was only 0.23% and at ss it ran backwards (-0.13%). Cause: more latch NMOS current raises the frequency (+3.2% for +20% at tt) while more latch PMOS current lowers it (-5.6%). Fix: the fine current feeds the latch NMOS alone, its units are steered to iout while their bit is 1, and the unit is 2.3/2 (about 1.4 uA), which gives steps of 0.07 to 0.19% at the three corners (fine bench).

**Stage current limited by the inverter at the slow corner.** At ss_n40C_1v62 with coarse 31 the ring's operating point (every node at its switching point, 0.75 V) puts the loop NMOS starving devices 187 mV into triode (headroom bench), so the small inverter devices and not the starving devices set the current there. The resized core still reaches 372 MHz at code 31 at that corner (tuning), so range_high is met, but the margin comes from the wider DAC span and not from the stage.

**Spacing over mismatch.** The largest spacing error over the 30 mismatch samples was 6.6 degrees on the first sizing (osc, tt_27C_1v80, 30 samples), against 2 degrees. Cause: the minimum-length inverter devices (1 and 2 um wide, 0.15 um long) dominate the stage mismatch, at about 14 mV of threshold sigma for the NMOS, while the starving devices alone would give 0.26 to 0.29 degrees (design notes, Matching). Not fixed yet: the row stays pending. Longer inverter devices raise the node capacitance and slowed the ring below range in the core study, so the fix needs the node load and the stage current to be sized again together.

**Phase noise.** The impulse-sensitivity estimate gives -80.4 dBc/Hz at tt on the first sizing (pnoise, tt_27C_1v80), against -95 dBc/Hz. Cause: the ring term (-80.6) is set by the flicker noise of the minimum-length loop inverter NMOS, which is 82% of the stage noise current. Not fixed yet: the row stays pending, and the same larger inverter devices that matching needs are the lever.

## DACs

**Units carried 29% less than the bias branch.** The first DACs had their power switch in the sources, which dropped 27 mV at 114 uA, and each unit gave 3.56 uA instead of 5 uA (operating point of osc at tt_27C_1v80). Cause: the drop comes straight off the units' Vgs, at a gm/I of about 12. Fix: the switch was moved below the cascodes, where its drop costs headroom and no accuracy.

**Output switch dropped 0.51 V at ss.** An 8 um PMOS output switch at 250 uA at ss_n40C_1v62 pushed the coarse cascodes 120 mV into triode (headroom bench). Fix: the PMOS was widened to 40 um, with an 8 um NMOS beside it for the fast corner.

**Mirror and cascode headroom at ss.** With 4/0.5 cascodes and a 1/1 cascode gate diode the coarse mirror devices kept only 34 mV over Vdsat and the 10 uA sink of the gate diode went into triode (headroom bench, ss_n40C_1v62, coarse 31, fine 0). Fix: 8/0.35 cascodes, a 2/1 gate diode and 8/2 reference devices. Every judged DAC and bias device now keeps at least 50 mV.

**Coarse step too large.** With 7 uA units the coarse step near 300 MHz was 3.8%, and the nearest code gave 307 MHz (osc, tt_27C_1v80), outside 294 to 306 MHz. Fix: the unit is the bias mirror device itself (5 uA), and the step is 2.7% (fine, tt_27C_1v80).

**Fine step too large.** With 0.63 uA fine units one fine step moved the frequency by 0.63% at the code nearest 300 MHz (fine, tt_27C_1v80), against a limit of 0.3%. Fix: 0.42/3 units, which gave 0.23 to 0.24% a step at tt. They were later replaced by 2.3/2 units on the latch NMOS alone (see the fine trim failure under Core).

## Bias

**Slow start on a fast supply ramp.** With the filter and cascode gate capacitors tied to vdd, a 20 ns supply ramp carried the gates up with the supply and only the 10 uA sinks could pull them back, so the DAC currents were still near zero 80 ns after the ramp (startup, supply ramp, tt_27C_1v80). Fix: both capacitors go to vss, so the gates start low and the diodes turn on hard. The supply-ramp start now settles 38 ns after the ramp begins.

## Benches

**Simulation too slow.** With a 2 ps step a 16 ns run took 32 CPU seconds, twice the 1 s per ns of the plan, because the step bounds ngspice's largest time step. Fix: a 10 ps step, which moved frequency by 0.006 MHz and every spacing by less than 0.005 degrees at code 10 (osc, tt_27C_1v80), and runs 2.9 times faster.

**Search runs too short for the slow corners.** At coarse code 0 the ring runs near 100 MHz at ff_85C_1v98 and 135 MHz at ss_n40C_1v62, and the 16 ns search runs held fewer than two whole periods after settling. Fix: the search judges the frequency of ph0 alone over 14 ns after 8 ns, the final osc run judges all eight outputs, and the tuning runs at code 0 last 40 ns.

**Restarts from a saved state.** The first pnoise bench restarted every injection from a steady state saved with `snsave`. Five behaviours of ngspice had to be worked round first (a lowercased file name, `snload` wanting "script" in the title, `resume` leaving the run status unset, kept breakpoints, and a pause logged by `stop when`). Even then the restart did not join the saved waveform away from 27 C. At ss_n40C_1v62 the first restarted step moved v(iref) from 0.7376 to 0.7247 V and the DAC gate line from 0.3408 to 0.3533 V, and the restarted ring ran at 237 MHz against 298 MHz (pnoise, ss_n40C_1v62, CI 4af7599 and a study copy of its decks). The same decks with the ss models at 27 C joined exactly, and `option temp` before `resume` changed nothing, so the restore misses part of the temperature update of the devices. Fix: no restarts. Every injection run repeats the reference run from the park snapshot with its pulse 12 ns or more after the start, and the bench checks that each run follows the reference to within 1 mV before its pulse. The largest difference was 0 mV at ss_n40C_1v62 on the first-cut core, which then gave -91.8 dBc/Hz there (`signoff sim` of pnoise at ss_n40C_1v62 on commit 3589cd8).

**Error lines reported as keywords.** The bench runner collected ngspice errors with `findall` on a pattern with a group, so it kept only the keyword, its warning filter never applied and its messages read "error; Error". It now keeps the whole matching line.
