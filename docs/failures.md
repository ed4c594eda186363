# Design failures

Each entry is a failure met while building AUCRO, with its cause and the fix. The runs named are `signoff sim` runs of the bench at the corner given, on the schematic.

## Core

**Frequency sublinear in the coarse current.** With each reference diode as wide as one starving device, the gate lines moved over a wide range and the frequency rose far less than the current. Cause: the diode ran at eight times the current density of the devices it drove. Fix: each reference is now as wide as all the devices it drives (eight loop devices for the coarse pair, sixteen latch devices for the fine pair).

**Stall and wrong mode at the ends of the latch ratio.** With the latch starved from the fine line alone, alpha moved with the coarse code. Above a latch-to-loop current ratio of about 0.37 the ring slowed to a stall, and below about 0.15 it started in a wrong mode or held the static pattern. Fix: most of the latch current now comes from the coarse lines through the TRACK devices (0.18 of a loop device), so alpha follows the coarse code, and the fine DAC adds a small part.

**Frequency drift after release.** With references four devices wide the frequency rose from 301 to 316 MHz over the first 50 ns of an osc run, because the gate lines recovered slowly from the kick of the first edges. Fix: the references were widened to eight and sixteen devices, which makes the diode gm higher, and osc measures from 12 ns. The remaining drift is 0.3% between 10 and 30 ns at code 9 (osc, tt_27C_1v80).

**Code 0 near stall at the fast corner.** With a fine DAC base of 15 uA the latch current was large against the loop current at low codes, and coarse code 0 ran at 78 MHz at ff_85C_1v98 (tuning) against 734 MHz at code 15. Fix: the fine base was cut to 5 uA and the TRACK share raised from 0.15 to 0.18. Code 0 now runs at 105 MHz there, which still shows how steep the curve is at that corner.

**Stage current limited by the inverter at the slow corner.** At ss_n40C_1v62 with coarse 31 the ring's operating point (every node at its switching point, 0.75 V) puts the loop starving devices 190 mV into triode (headroom bench), so the small inverter devices and not the starving devices set the current. This is why the ring needs about 1.5 times the current there for the frequency it reaches at tt_27C_1v80. Not fixed yet: range_high at that corner stays on the pending list.

## DACs

**Units carried 29% less than the bias branch.** The first DACs had their power switch in the sources, which dropped 27 mV at 114 uA, and each unit gave 3.56 uA instead of 5 uA (operating point of osc at tt_27C_1v80). Cause: the drop comes straight off the units' Vgs, at a gm/I of about 12. Fix: the switch was moved below the cascodes, where its drop costs headroom and no accuracy.

**Output switch dropped 0.51 V at ss.** An 8 um PMOS output switch at 250 uA at ss_n40C_1v62 pushed the coarse cascodes 120 mV into triode (headroom bench). Fix: the PMOS was widened to 40 um, with an 8 um NMOS beside it for the fast corner.

**Mirror and cascode headroom at ss.** With 4/0.5 cascodes and a 1/1 cascode gate diode the coarse mirror devices kept only 34 mV over Vdsat and the 10 uA sink of the gate diode went into triode (headroom bench, ss_n40C_1v62, coarse 31, fine 0). Fix: 8/0.35 cascodes, a 2/1 gate diode and 8/2 reference devices. Every judged DAC and bias device now keeps at least 50 mV.

**Coarse step too large.** With 7 uA units the coarse step near 300 MHz was 3.8%, and the nearest code gave 307 MHz (osc, tt_27C_1v80), outside 294 to 306 MHz. Fix: the unit is the bias mirror device itself (5 uA), and the step is 2.7% (fine, tt_27C_1v80).

**Fine step too large.** With 0.63 uA fine units one fine step moved the frequency by 0.63% at the code nearest 300 MHz (fine, tt_27C_1v80), against a limit of 0.3%. Fix: 0.42/3 units of about 0.18 uA, which give 0.23 to 0.24% a step.

## Bias

**Slow start on a fast supply ramp.** With the filter and cascode gate capacitors tied to vdd, a 20 ns supply ramp carried the gates up with the supply and only the 10 uA sinks could pull them back, so the DAC currents were still near zero 80 ns after the ramp (startup, supply ramp, tt_27C_1v80). Fix: both capacitors go to vss, so the gates start low and the diodes turn on hard. The supply-ramp start now settles 38 ns after the ramp begins.

## Benches

**Simulation too slow.** With a 2 ps step a 16 ns run took 32 CPU seconds, twice the 1 s per ns of the plan, because the step bounds ngspice's largest time step. Fix: a 10 ps step, which moved frequency by 0.006 MHz and every spacing by less than 0.005 degrees at code 10 (osc, tt_27C_1v80), and runs 2.9 times faster.

**Search runs too short for the slow corners.** At coarse code 0 the ring runs near 100 MHz at ff_85C_1v98 and 135 MHz at ss_n40C_1v62, and the 16 ns search runs held fewer than two whole periods after settling. Fix: the search judges the frequency of ph0 alone over 14 ns after 8 ns, the final osc run judges all eight outputs, and the tuning runs at code 0 last 40 ns.

**Restarts from a saved state.** The pnoise injections restart from a steady state saved with `snsave`, and five behaviours of ngspice broke the first restart decks. `snsave` lowercases its file argument, which broke the folder name tt_27C_1v80, so the decks use relative lower-case names. `snload` loads a circuit only when the title of the running deck contains "script". `resume` leaves the run status unset, so batch mode ended with "incomplete or empty netlist" and exit code 1, and the restart decks now end with `quit`. A restart keeps the saved breakpoints, so the corners of the injection pulse were not hit, and the bench measures the delivered charge with an ammeter instead of trusting the set value. The `stop when` that ends the steady state logs a pause from doAnalyses, which the bench runner allows for that deck alone.

**Error lines reported as keywords.** The bench runner collected ngspice errors with `findall` on a pattern with a group, so it kept only the keyword, its warning filter never applied and its messages read "error; Error". It now keeps the whole matching line.
