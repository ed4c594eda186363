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

**Spacing over mismatch.** The largest spacing error over the 30 mismatch samples was 6.6 degrees on the first sizing and 5.02 degrees on the first cut (osc (CI 4af7599)), against 2 degrees. Cause: the minimum-length inverter devices (1 and 2 um wide, 0.15 um long) set the stage current at a crossing, and the minimum buffer devices added more than half of the spread. Fixed by the reordered stage (next entries) and the buffer resize (Buffers): 1.039 degrees at worst and a sigma of 0.318 degrees (osc (CI bdbb1cf)).

**Phase noise.** The impulse-sensitivity estimate gave -80.4 dBc/Hz at tt on the first sizing and -84.1 dBc/Hz on the first cut (pnoise (CI 4af7599)), against -95 dBc/Hz. Cause: the ring term was set by the flicker noise of the minimum-length loop inverter NMOS, 82% of the stage noise current. Fixed by the reordered stage with larger switches and by the gate-line filters: -96.3 dBc/Hz at the worst corner (pnoise (CI bdbb1cf)), where the switch MNI0 still gives most of the stage noise.

**Node load of the enlarged buffer inputs.** With buffer input devices of 1/1 (NMOS) and 2/0.6 (PMOS), sized for matching, the first core reached only 181.2 MHz at coarse 31 (osc, tt_27C_1v80), because two such inputs roughly triple the load of a ring node. Fix: the stage was rebuilt and resized around a node of about 120 fF (next entries).

**Slow sequential mode after the reorder.** With the switches moved to the rails and the starving devices to the nodes, and the loop NMOS and PMOS starving currents within 30% of each other, the ring ran at 60 to 105 MHz at coarse 31 with one pair of nodes moving at a time (core study, tt_27C_1v80). Cause: between the NMOS switch threshold and vdd minus the PMOS switch threshold both paths conduct and their currents nearly cancel, so a stage drove its node only once its input had passed the far threshold. Fix: the NMOS side is the stronger one at a crossing (1.3 to 1.6 times), so a stage trips at its NMOS switch, and the run and loop switches were widened so that their drop no longer takes Vgs from the starving devices (the run switches alone gave 10%).

**Ratioed NMOS switch.** A narrow NMOS switch (2/0.3) that should have put the trip near mid-supply slowed the ring to 147 to 175 MHz at coarse 31 (core study, tt_27C_1v80), since it also limited the falling edge. Fix: wide minimum-length switches again.

**Weak latch and a large spacing response.** With latch tracking devices at 0.05 of the loop devices, a 10 mV gate offset on one loop PMOS moved the spacings by 6.0 degrees rss in an even and odd pattern (sensitivity run, tt_27C_1v80, coarse 11). Cause: the opposite nodes were coupled too weakly to hold the two halves of the ring together. Fix: the tracking share was raised to 0.2 to 0.3 (2.1 degrees per 10 mV), and the loop PMOS got more current (1.0 degree per 10 mV).

**Longer loop PMOS.** A loop PMOS of L = 0.3 um (14 to 19 um2) raised its gm/I, so the response grew to 2.8 to 3.1 degrees per 10 mV and the ring slowed to 176 MHz at coarse 11 (core study, tt_27C_1v80). Fix: the loop PMOS stays at 0.15 um and gets its area from width (64 um).

**Latch switches too large.** Latch switches of 4/0.3 and 6/0.15 cost 7% of frequency at coarse 31 at ss_n40C_1v62 (352 against 378 MHz, core study), and range_high gave 348.7 MHz there (tuning). Fix: 1.5/0.3 and 2.25/0.15, 370.6 MHz (tuning, ss_n40C_1v62).

**Fine trim backwards in the rebuilt core.** With the starving devices at the node, more latch NMOS current lowers the frequency, so fine 0 to 15 moved 378.0 to 377.3 MHz at coarse 31 at ss_n40C_1v62 and ran backwards at every corner with steps near 0.01% (tuning). Fix: the fine DAC steers its units to iout while their bit is 0, the unit was tripled (6.9/2), and each latch fine device is as wide as the whole fine diode (8/1), which gives steps of 0.07 to 0.26% at the three corners (fine).

**NMOS gate line out of reach of any bypass at ss.** With the low-pass on both coarse lines and a transmission-gate bypass, the cleared start at ss_n40C_1v62 and coarse 0 left the NMOS line at 0.80 V against 0.94 V after 90 ns, and the ring ran with periods of 12 to 20 ns (startup). Cause: at 1.62 V and -40 C neither an NMOS pass device (Vgs 0.68 V) nor a PMOS one (Vsg 0.94 V against a threshold near 1 V with body effect) conducts at the line's level. Fix for now: the NMOS line is not filtered (the NMOS starving gates sit on icoarse), and only the PMOS line, whose level (0.4 to 1.2 V) one of the two pass devices always reaches, is filtered.

**Filtered lines charged too slowly for the start-up timer.** With 1.9 pF on each line and the bypass opening when run rises, the lines were up to 40% short when run rose at coarse 0 and then settled through 2 MOhm over microseconds, so the cleared start gave one or two periods in 90 ns (startup, all three corners). Fix: the bypass stays closed for a few tens of ns after run rises (a long PMOS charging 75 fF), and its devices were widened from minimum to 4/0.15 and 16/0.15, with half-size dummies that take back their charge at release.

**Supply-ramp start at ss.** With the supply ramp and en tied high at ss_n40C_1v62, run rises 82 ns after the start and icoarse is still 10% low (0.85 against 0.94 V) at 130 ns, so the ring at coarse 0 and fine 0 runs with 8.9 ns periods and the run ends after 4 whole periods, one short of what the startup bench needs (startup, ss_n40C_1v62). The PMOS line capacitor was moved from vdd to vss, which settles that line 20 ns sooner but does not change the count. Not fixed yet: the delay comes from the bias cell, and fine 0 is now the slowest fine code.

**Shared noise from the unfiltered coarse diode.** With the NMOS gate line unfiltered, the core coarse diode (3.4/0.5, 1.7 um2) gave 92% of the shared noise at 1 MHz, 96% of it flicker, so the shared term was -97.4 dBc/Hz and the estimate -94.7 dBc/Hz (pnoise, tt_27C_1v80). Fix: the diode is 7.3/1.5 (11 um2), sized for the same Vgs, which gives -100.7 dBc/Hz shared and -96.1 dBc/Hz in all (pnoise, tt_27C_1v80). The longer diode tracks the loop NMOS less well over the code, so the coarse step near 300 MHz grew from 2.7 to 3.1% at tt and from 3.3 to 4.0% at ff (fine).

**NMOS line filter without a clean release.** To bring the shared term back under the row, the NMOS line got the same low-pass as the PMOS line (icoarse to vnc at the starving gates). At ss_n40C_1v62 and 1.62 V the line sits at 0.9 to 1.2 V, so its bypass was a PMOS in its own well tied to icoarse. The noise figures were good, -98.6, -108.6 and -100.0 dBc/Hz at tt, ss and ff with the shared term at -109.5 dBc/Hz at tt (pnoise on commit 54d4eff), but no bypass released cleanly at every corner (startup, all on the schematic of commit 54d4eff and copies of it):

| Bypass | ss_n40C_1v62 | tt_27C_1v80 | ff_85C_1v98 |
|---|---|---|---|
| 24/0.15, 30 x 30 um capacitor, 2 MOhm | no settled ring in 90 ns | 0.70% | 0.90% |
| 96/0.15, 20 x 20 um capacitor, 4 MOhm | 1.01% | not run | not run |
| the same and a second bypass of 16/0.15 released 10 to 20 ns later | 0.67% | ring out of order after release | no settled line |
| 24/0.15, 20 x 20 um capacitor, 4 MOhm | no settled ring | 0.83% | 1.66% |
| 48/0.15 and a second bypass of 16/0.15 | 5.3% | no settled line | 5.7% |

A wide bypass moves the line by its channel charge and, through the gate-to-well capacitance, kicks icoarse itself (40 mV at tt with 96 um), and a narrow one cannot charge the line at ss. One millivolt on the line moves the ring by about 0.35%, since the NMOS line carries 0.78 of the pushing gain at a gm/I near 7 per volt. In a study copy a slow gate ramp left the line on an icoarse that the ramp itself had pushed up. Fix: the NMOS line is unfiltered again, and its shared noise is cut at its source instead, with a coarse diode of 3.5 times the area (13/3, whose Vgs stays within 20 mV of the former 7.3/1.5, while 14.6/3 sat 22 to 30 mV lower and slowed code 0). A bias filter capacitor twice as large took the shared term further, to -100.5 dBc/Hz and l1m_dbc to -96.1 dBc/Hz at tt_27C_1v80 with the 14.6/3 diode (pnoise on commit 2785e71), but it raised the startup frequency error to 1.49% at tt and 1.59% at ff (startup, same commit), so it stayed at 1.9 pF.

**Switches that set the top frequency at ss.** With the extracted core of the first drawing (105 fF of wiring per node), coarse code 31 gave only 254 MHz at ss_n40C_1v62, against 365 MHz on the schematic (tuning on commit cc9dcb6 with the core's layout key). At code 31 both gate lines are near the rails and the switches set the current. On the schematic with 60 fF per node to ground in place of the wiring, starving devices 1.5 times wider gave 284.2 against 284.3 MHz and loop and run switches 1.5 times wider 311.8 MHz. With 90 fF, switches two to three times wider gave 289.3 MHz alone, 331.0 MHz with starving devices 1.5 times wider and 349.1 MHz with them twice as wide, and a milder set (switches 1.5 to 2 times, starving 1.5 times) drew 2.82 mA at tt (tuning and osc on study copies of commit 54d4eff). The drawing was made leaner instead (54 fF per node), which gave 302 MHz at ss code 31 with the switches unchanged (tuning with the layout of commit 41cd913). Not fixed: range_high at ss_n40C_1v62 needs wider switches, and the layout must grow sideways for them so that the node wiring does not grow with the bands.

## Buffers

The buffer entries come from the buffer study scripts that the buffer bench (`make buffer`) later replaced, which drove one buffer from two mirrored ramps behind 3 kOhm at 2 V/ns at tt_27C_1v80 as the bench does, and from osc runs as named.

**Buffer mismatch over its share.** The first buffer (input inverters of 0.5/0.15 NMOS and 1/0.15 PMOS, 44 mV and 15 mV of threshold sigma) gave an edge sigma of 14.5 ps on the study bench, a spacing sigma of 2.2 degrees against the 0.28 degree share. MN1A alone gave 13.3 ps. Cause: every device was at minimum area. Fix: the resize below, 2.16 um^2 of gate per input pin.

**Input PMOS too long, so one half set the edge.** Scaling the first buffer by area with 0.4 to 0.5 um lengths (NMOS 2/0.5, PMOS 3.6/0.4) gave 0.40 degrees of spacing sigma and 70 uA. Cause: a pfet_01v8 of 0.4 um has a much higher threshold than one of 0.15 um, so the input inverters switched about 0.15 V below mid-rail and the b edge came 110 to 170 ps after the a edge. The output followed b, MP1B carried twice the weight of MN1A, and the cross-coupled pair at the first level drew 13.6 uA fighting the input stage. Fix: a minimum-length input PMOS (9/0.15) with a 2.7/0.3 NMOS, which switches near mid-rail at tt_27C_1v80.

**One path to the driver.** Dropping the c half and its cross-coupled pair saved current but gave a duty error of -2.8% at tt_27C_1v80 and -6.3% at ss_n40C_1v62. Cause: both output edges then ran through the same inverters, whose rise and fall delays differ. Fix: two equal halves to the second level, averaged there.

**NMOS inputs under a cross-coupled PMOS load.** Putting the whole 2.5 um^2 of each pin into one NMOS, with a cross-coupled PMOS pair as the pull-up, gave 1.2 to 3.5 degrees of spacing sigma and 85 to 137 uA, and one sizing did not toggle at all at ss_n40C_1v62. Cause: the edge came from the contention between the input NMOS and the PMOS pair, so the PMOS thresholds moved it by 0.6 to 1.8 ps/mV. Not used.

**Shared source devices did not make the input stage differential.** Joining the NMOS sources of both input inverters, and the PMOS sources, through one long device each gave duty errors of -12% to -16% with ring-like ramps at ss_n40C_1v62. Cause: a differential input leaves the shared source still, so each half still compared its input with its own threshold. Not used.

**Averaging too weak for asymmetric ramps.** A low-current sizing with long input devices (NMOS 1.5/0.6, PMOS 7.5/0.2, weak second-level pair) met matching and current with symmetric ramps but gave -3.6% of duty when the ramps rose at 2.4 and fell at 1.7 V/ns and crossed at 0.61 of the supply, as on the ring. Cause: the output followed mostly the b half (MN1A 0.13 ps/mV against MP1B 0.33 ps/mV), and the input stage switched well after its input had passed its threshold. Fix: a strong input stage, so that both devices of each input inverter take part, and a cross-coupled pair at the second level of about half the strength of the second-level inverters.

**Driver PMOS too weak at the slow corner.** With the driver PMOS twice its NMOS (3/0.15 and 1.5/0.15) the output rose in 180 ps and fell in 92 ps at ss_n40C_1v62, and the duty error was -1.2% there. Fix: a 3.6/0.15 PMOS on a 1.2/0.15 NMOS, which gives -0.10% at ss_n40C_1v62 and +0.89% at ff_85C_1v98.

**Duty error when the ramps cross low.** With the ramps crossing at 0.4 of the supply the buffer's duty error is +2.8% at tt_27C_1v80, +2.1% at ss_n40C_1v62 and +3.4% at ff_85C_1v98, and +4.8% at ss_n40C_1v62 when the falling ramp is twice as steep as the rising one. Cause: the input inverters switch near mid-rail, so their edges fall up to 190 ps apart, and the cross-coupled pair at the second level, sized for current and matching, cannot average a gap that large. `make buffer` on commit 9c461d9 repeats these as +2.78%, +2.05% and +3.42% and adds +4.10% at ss_n40C_1v62 with 1.98 V (Output buffer, Corners). Not fixed: the first core crosses at 0.53 to 0.61 of the supply, where the error is below 1%. A pair of 1.2/0.3 and 2.4/0.15 holds 0.85% in every case at 8 uA more a buffer and 0.300 degrees of spacing share, and is the fallback if the resized core crosses low.

**The first core cannot drive the new input load.** With the resized buffers the osc search fails at every corner (osc, tt_27C_1v80, ss_n40C_1v62, ff_85C_1v98, and both crossings: ph0 rises once after 8 ns at code 11, or has only two periods at the fast crossing), and the ring runs at 140 MHz at code 31 at tt_27C_1v80. Cause: each ring node now carries two buffer inputs of 17 fF each instead of about 2 fF, so the node capacitance of the first core roughly triples. The core is being resized for 2.5 um^2 of buffer gate per pin, and osc is to be rerun with it.

## DACs

**Units carried 29% less than the bias branch.** The first DACs had their power switch in the sources, which dropped 27 mV at 114 uA, and each unit gave 3.56 uA instead of 5 uA (operating point of osc at tt_27C_1v80). Cause: the drop comes straight off the units' Vgs, at a gm/I of about 12. Fix: the switch was moved below the cascodes, where its drop costs headroom and no accuracy.

**Output switch dropped 0.51 V at ss.** An 8 um PMOS output switch at 250 uA at ss_n40C_1v62 pushed the coarse cascodes 120 mV into triode (headroom bench). Fix: the PMOS was widened to 40 um, with an 8 um NMOS beside it for the fast corner.

**Mirror and cascode headroom at ss.** With 4/0.5 cascodes and a 1/1 cascode gate diode the coarse mirror devices kept only 34 mV over Vdsat and the 10 uA sink of the gate diode went into triode (headroom bench, ss_n40C_1v62, coarse 31, fine 0). Fix: 8/0.35 cascodes, a 2/1 gate diode and 8/2 reference devices. Every judged DAC and bias device now keeps at least 50 mV.

**Coarse step too large.** With 7 uA units the coarse step near 300 MHz was 3.8%, and the nearest code gave 307 MHz (osc, tt_27C_1v80), outside 294 to 306 MHz. Fix: the unit is the bias mirror device itself (5 uA), and the step is 2.7% (fine, tt_27C_1v80).

**Fine step too large.** With 0.63 uA fine units one fine step moved the frequency by 0.63% at the code nearest 300 MHz (fine, tt_27C_1v80), against a limit of 0.3%. Fix: 0.42/3 units, which gave 0.23 to 0.24% a step at tt. They were later replaced by 2.3/2 units on the latch NMOS alone (see the fine trim failure under Core).

**Coarse cascodes in triode behind a strong core diode.** With the coarse diode at 0.6 V of overdrive (icoarse at 1.31 V at ss_n40C_1v62, coarse 31), the coarse DAC cascodes were 53 mV into triode (headroom bench). Fix: the coarse diode and the loop NMOS were widened by the same factor of 1.56, which leaves the cascodes 53.7 mV.

## Bias

**Slow start on a fast supply ramp.** With the filter and cascode gate capacitors tied to vdd, a 20 ns supply ramp carried the gates up with the supply and only the 10 uA sinks could pull them back, so the DAC currents were still near zero 80 ns after the ramp (startup, supply ramp, tt_27C_1v80). Fix: both capacitors go to vss, so the gates start low and the diodes turn on hard. The supply-ramp start now settles 38 ns after the ramp begins.

**Bias filter removed, shared noise up.** With the DAC gate line filter taken out of the bias (so that enable could not kick a filtered line), the reference diode MNR gave 70% of the shared noise and the shared term was -92.8 dBc/Hz at tt_27C_1v80, -91.6 dBc/Hz in all, missing the row (pnoise, `signoff sim` on commit 53fdbb9). Cause: the core filters only the PMOS line, so the NMOS line carries the reference noise straight through the DAC. Fix: the bias filter is back, and the kick is handled by holding its bypass (next entries). The shared term is then -101.2 dBc/Hz at tt (pnoise (CI bdbb1cf)).

**DAC gate line carried up by a supply ramp.** Without the bias filter capacitor the DAC unit gates coupled vbp to vdd, so during a 20 ns supply ramp vbp rose to 1.56 V, the timer current stopped and run did not rise within 130 ns (startup, supply ramp, tt_27C_1v80, a working copy between commits 6934731 and 53fdbb9). Fix: a capacitor from the line to vss (now the filter capacitor again) and four times the mirror branch current.

**Frequency error after enable.** With the mirror branch at 10 uA and no bias filter the ring ran 1.3 to 1.8% away from its steady frequency at 50 ns, because the DAC gate line, kicked 26 mV low at enable, recovered with a time constant near 20 ns (startup, working copies at tt, ss and ff). With the filter back and its bypass held by the second timer, a 1/0.15 bypass left the filtered line 4.8 mV below the diode when it opened, and the ring then ran 3.1% fast at ff_85C_1v98 for the rest of the run (startup). Fix: a 40 uA mirror branch, a 20 uA cascode gate branch, and a bypass of 6/0.15 and 12/0.15 with half-size dummies, which gives 0.78 to 0.99% (startup (CI bdbb1cf)).

**Frequency error after enable at the low-supply crossing.** On the drawn core the startup bench gave 1.49% at ff_85C_1v98 with 1.62 V and 1.09% at ss_n40C_1v62 with low resistance and capacitance (startup, `signoff sim` and `tools/passive_crossing.py` on commit 240e88b). A 300 ns study deck made from the startup run at ff_85C_1v98 with 1.62 V showed the cause: the hold timer's threshold follows the supply, so at 1.62 V the bias filter's bypass opened 35 ns after en, while the DAC gate line, loaded by the filter capacitor and every DAC gate and brought back from the enable kick by the gm of the 40 uA branch, was still 2.0 mV short of its settled value. The filter then held that offset for microseconds, and the ring ran 1.45% fast from 50 to 90 ns and 1.25% fast at 300 ns. At tt_27C_1v80 the same mechanism left 0.8 mV and 0.7 to 0.9%. A 395 fF hold timer alone (290 fF before) gave 0.78% at the low-supply crossing and 0.75% at ss. Fix: the hold timer of 395 fF and a mirror branch of 80 uA into sixteen DAC units and cascodes, the same current density with twice the gm. The line is then within 0.05 to 0.2 mV of the diode when the bypass opens 50 to 74 ns after en, and the error is at most 0.75% at every crossing (docs/design.md, The crossings), for 41 uA more supply current at tt_27C_1v80 (2.354 against 2.313 mA, osc).

## Model

**Node slopes from a stepped input.** The first model bench took K and alpha from the slope of n1 through mid-supply, with the input n0 stepped in 50 ps and the latch input n5 held helping or fighting, and ran the model with the loop width from the stage's DC transfer (0.28 V). At tt_27C_1v80 it gave -5.8, +15.9 and +29.0% against the transistors at coarse 0, 15 and 31 (model bench on a working copy after commit 4f80039). The closed form from the same slopes was +1.9, +27.6 and +42.9%. Cause: a node leaves its rail well below its crossing slope, the more so at high current, where the switches and the input's own ramp set the start of the edge, so a slope at one instant does not give the time per edge. With n0 ramped over 50, 300, 450 and 600 ps at code 31 the fought delay of stage 0 went from 283 to 349 ps, and 300 ps gave exactly the ring's 397 MHz.

**Delays with the latch fighting throughout.** The stage bench then let stage 7 drive n0, with n0 and n4 free as in the ring, and measured the delay of stage 0 from the crossing of n0 to that of n1. One eighth of the fought rate gave 147.4, 279.1 and 377.1 MHz at tt_27C_1v80 against 157.4, 295.9 and 397.3 MHz, 5.1 to 6.4% low at every code. Cause: in the ring the opposite node crosses at the same time as the node, so the latch lets go during the edge, while the bench held it fighting to the end. Fix: the latch of the model is a tanh of the opposite node whose width comes from the latch bench (0.40 V at tt_27C_1v80), which brought the model to -1.0, -1.5 and -1.3% at tt, -1.1, -0.9 and -1.3% at ss_n40C_1v62 and -4.2, -0.6 and -0.2% at ff_85C_1v98 (model bench on the same working copy). With the latch sweep taken to the full supply instead of 1.6 V the errors are -0.7, -1.2 and -1.0%, -1.0, -0.9 and -1.2%, and -3.8, -0.3 and +0.05% (model bench in CI c05d3f3). Not fixed: code 0 at ff_85C_1v98, where alpha is largest (0.18) and the release of the latch matters most, is 3.8% slow against the 3% of the row. There the latch input's current transfer is centred at 0.90 V against 0.82 V at tt, and the tanh that we fit to it over the whole sweep does not follow its shape near the rails, which is where the opposite node starts.

## Benches

**Simulation too slow.** With a 2 ps step a 16 ns run took 32 CPU seconds, twice the 1 s per ns of the plan, because the step bounds ngspice's largest time step. Fix: a 10 ps step, which moved frequency by 0.006 MHz and every spacing by less than 0.005 degrees at code 10 (osc, tt_27C_1v80), and runs 2.9 times faster.

**Search runs too short for the slow corners.** At coarse code 0 the ring runs near 100 MHz at ff_85C_1v98 and 135 MHz at ss_n40C_1v62, and the 16 ns search runs held fewer than two whole periods after settling. Fix: the search judges the frequency of ph0 alone over 14 ns after 8 ns, the final osc run judges all eight outputs, and the tuning runs at code 0 last 40 ns.

**Restarts from a saved state.** The first pnoise bench restarted every injection from a steady state saved with `snsave`. Five behaviours of ngspice had to be worked round first (a lowercased file name, `snload` wanting "script" in the title, `resume` leaving the run status unset, kept breakpoints, and a pause logged by `stop when`). Even then the restart did not join the saved waveform away from 27 C. At ss_n40C_1v62 the first restarted step moved v(iref) from 0.7376 to 0.7247 V and the DAC gate line from 0.3408 to 0.3533 V, and the restarted ring ran at 237 MHz against 298 MHz (pnoise, ss_n40C_1v62, CI 4af7599 and a study copy of its decks). The same decks with the ss models at 27 C joined exactly, and `option temp` before `resume` changed nothing, so the restore misses part of the temperature update of the devices. Fix: no restarts. Every injection run repeats the reference run from the park snapshot with its pulse 12 ns or more after the start, and the bench checks that each run follows the reference to within 1 mV before its pulse. The largest difference was 0 mV at ss_n40C_1v62 on the first-cut core, which then gave -91.8 dBc/Hz there (`signoff sim` of pnoise at ss_n40C_1v62 on commit 3589cd8).

**Error lines reported as keywords.** The bench runner collected ngspice errors with `findall` on a pattern with a group, so it kept only the keyword, its warning filter never applied and its messages read "error; Error". It now keeps the whole matching line.

**Study decks without the kit's compatibility mode.** Core study decks run in plain ngspice gave 368.3 MHz at coarse 31 at ss_n40C_1v62 where the tuning bench gave 348.7 MHz from the same netlist. Cause: signoff starts ngspice with `ngbehavior=hsa` (the log then notes a scale of 1e-6 for instance and model parameters), and the plain runs lacked it. Fix: study decks use the start-up file that signoff writes (SPICE_USERINIT_DIR).

**Trim search stopped short at ss.** With the drawn core the code of 300 MHz moved to 16 at tt_27C_1v80 and 26 to 27 at ss_n40C_1v62, and the secant search, which started at codes 11 and 13 and stopped after four runs, measured 11, 13, 24 and 26 at ss and returned 26 (295.7 MHz) without trying 27, although the fine bench found the coarse step there to be 1.5% (osc and fine, `signoff run` of the working tree after commit 0591a60). Fix: the search starts at 15 and 17 and may take five runs.

**Park check too early for the drawn load.** The park bench judged the ring nodes from 5 ns after a cleared start, and with the 54 fF of drawn wiring per node the minimum park pull-ups had brought the high nodes only to 1.600 V by then, 0.2 V from vdd (park, tt_27C_1v80, working tree after commit 0591a60 with the core's layout key). The nodes reach 1.789 V at 10 ns and vdd later. Fix: the bench judges from 10 ns.

**Planted fault blind to the drawn core.** The fault pmos_diode_width widened the PMOS diode in the schematic table only. Once the whole-IP configuration simulated the core from its layout, the patched schematic no longer reached any bench, duty did not move and signoff counted the fault as not caught, so CI e4b1842 ended SIGNOFF FAIL. Fix: the patch widens the diode in the schematic table and in the four quarters of the drawn core, and its build makes both, so the extracted core carries the slip (duty error 3.93% at tt_27C_1v80, osc on a patched copy of the working tree after commit e4b1842).

**Planted fault measured as no value at ss.** With the patch widening the PMOS diode in the drawn core as well, CI cbbf5d4 still ended SIGNOFF FAIL: at ss_n40C_1v62 the patched ring ran below 170 MHz at code 31, the final osc run of 30 ns held only two whole periods after 12 ns, the bench exited with an error, and signoff counts a row with no value as no catch. Cause: the final run had a fixed length sized for 300 MHz. Fix: the final run lasts until at least five periods after 12 ns at the frequency that the search found (30 ns at 300 MHz). On a patched copy of commit 50b721a, osc then gives duty errors of 3.93, 4.81 and 3.54% at tt, ss and ff (182.7 MHz at ss, 40 ns run), all over the 3% of the row.

**CI three times slower with the drawn core.** Magic's extraction gives every gate finger its own transistor, 678 in all against 140 devices in the schematic, and ngspice evaluates each, so a 30 ns osc run took 44.7 CPU seconds against 15.0 on the schematic, and CI e4b1842 took 61 minutes. Fix: `make extraction` merges each group of parallel fingers (same model, gate, bulk, width, length and channel nets) into one instance with m = mult = fingers and the mean junction area and perimeter, which keeps total width, junction area and every capacitor, and keeps the kit's mismatch sigma of the group's total current at the finger width. The same deck on the merged netlist ran in 14.4 s and gave the same figures to the fifth digit (303.3055 against 303.3055 MHz, spacing 0.0676 against 0.0676 degree, duty 0.49894 against 0.49895%, the final osc run of CI e4b1842 at tt_27C_1v80 rerun on both netlists). signoff/aucro.toml simulates it through the cell's `extracted` key. The whole CI then took 21.5 minutes (CI 50b721a), and every nominal figure of its rows agrees with CI e4b1842 within 0.0001 MHz of frequency, 0.0001% of duty or fine step, 0.00002 ns of start-up and 0.03 dB of phase noise; only the mismatch samples moved (worst spacing 0.882 against 0.864 degrees), since a merged group takes one draw where each finger took one.

## Layout

The runs named here are `signoff sim` runs with the extracted core: osc on the whole oscillator with aucro_core given its layout in the configuration and the estimated ring-node loads taken out, and the core bench of signoff/aucro_core.toml. The first entries were met on the earlier core table (small inverters at the nodes, starving devices at the rails), which the layout was drawn for first. The present table puts the starving devices at the nodes, and its layout reuses the bus, the bands and the trims.

**Node wiring far above its estimate.** The first drawn core put 12.3 fF of wiring on every ring node against the 5 fF that the top level assumed, half of it on the node bus round the hole and half in the node devices' own wiring. The whole oscillator then needed coarse code 30 for 299 MHz at tt_27C_1v80 and reached only 243 MHz at code 31 at ss_n40C_1v62 (osc). The coupling between nodes cost more than its share, since neighbours on the bus switch 90 to 135 degrees apart: with the node-to-node capacitors moved to ground the core bench ran 14% faster at the same currents. Fix so far: each signal track of the bus runs between grounded shields on minimum-width met2. Contacting the latch gate above the n device, which removed a 5.8 um riser of the latch input beside the home strips, took another 0.3 fF and most of the coupling to the opposite node away and ran the core bench 3% faster at tt_27C_1v80. The nodes carry 12.1 fF, almost all of it to ground, and osc now needs code 26 at tt (301 MHz) and 10 at ff, while ss still gives only 259 MHz at code 31. Not fixed: the coarse range and the stage current must be sized for about 12 fF of drawn wiring per node, and function at ss_n40C_1v62 and range_high fail on the extracted core until then. The wiring is most of the node load: in the core bench at ss_n40C_1v62 with the currents of code 31, the extracted core with 12.4 fF per node ran at 252 MHz, at 327 MHz with every ring-node capacitor scaled to 0.65 (8 fF) and at 417 MHz scaled to 0.4 (5 fF).

**Even and odd spacings alternated.** With four bus tracks side by side and no shields between them, every node had the same total capacitance within 0.1%, but the pairs that run together round a corner are shortened on their inner track, so the couplings n[k] to n[k+1] came to 1.44 fF for an even k and 2.07 fF for an odd one (0.80 against 0.43 fF to n[k+2]). The spacings alternated by up to 0.38 degree (osc, tt_27C_1v80, spacing_err_deg 0.38). Fix: shields between all signal tracks, which brought the node-to-node couplings to 0.8 fF and within 2% of each other.

**The two stages of a quadrant loaded their internal nets differently.** With both stages' islands packed into one band the loop and tail nets of the second stage came out up to 17% heavier (loopn 10.2 against 12.0 fF). Islands one slot width apart, tracks symmetric about their stage's straps and the stage_trim dummy lengths brought every pair within 0.05 fF. Before the trim the core bench gave 0.24 degree at ff_85C_1v98 (alternating), after it 0.06 degree, and 0.02 to 0.03 degree at tt_27C_1v80.

**A bus without inner shields alternated again.** Four signal tracks 0.9 um apart with a shield only outside the outer and inside the inner track cut the node wiring to 10.7 fF (spread 0.26%) and ran the core bench 6.7% faster at tt_27C_1v80, but the node-to-node couplings split into 1.07 against 1.59 fF and 0.50 against 0.20 fF again, and the spacings alternated by 0.48 degree at tt_27C_1v80 and 0.56 degree at ff_85C_1v98. The shields between the tracks were kept.

**Nodes shorted at the bus corners.** When the bus events were moved closer to the corners, those of the second slot fell inside the corner square that the next quadrant draws as a continuous track, which shorted n0 to n1, n2 to n3 and so on (LVS). Fix: every track piece is drawn from the event where it starts to the one where it ends, round the corner if it has one.

**Rule errors while drawing.** Magic's full rules found notches where via pads stood out of 0.3 um tracks, too little li at the tap contacts, poly contacts 0.230 um from p diffusion (0.235 needed), p devices more than 15 um from an n tap (LU.3) and n wells of neighbouring quadrants 0.9 um apart. Each was mended in the script, and both Magic and KLayout now find no error.

**The core row is judged on the schematic.** signoff fails the item core_spacing with "aucro_buf has no layout yet", because the core bench loads the core with its buffers and they are not drawn. The item core_spacing/schematic, which simulates the extracted core with schematic buffers, passes (0.050 degree at worst, ss_n40C_1v62, on the present table). It stays so until the buffers are drawn.

**Empty generator cells.** The PDK's capacitor and resistor generators drew nothing at first, and LVS found no capacitor and no resistor. Cause: the layout script had its own Tcl procedure named `snap`, which hid Magic's `snap` command that the generators call, so they failed without a message. Fix: the procedure was renamed.

**Generator cells placed off their origin.** `move to` places the lower left corner of the selection, and the resistor's selection box starts at its contact heads, not at its outline, so the resistor first sat 0.46 and then 0.92 um away from where its terminals were wired, and its two ends stayed open in LVS. Fix: each generator cell is placed by the lower left corner of its own selection box, measured for each kind.

**Node wiring of the present table.** With the starving devices and switches at the nodes, each node reaches five bands of large devices, and its strap and tracks through the band column give 84 fF of wiring per node with the two stages side by side, and 105 fF once their starving devices are interdigitated, most of it in the bands and 6 fF on the bus. With 84 fF the whole oscillator with the extracted core found 300 MHz at every corner, with 105 fF it reaches only 282 MHz at code 31 at ss_n40C_1v62 (osc). Cause: the three node straps of a slot were metal3 lines in a row of twelve on a 0.7 um pitch, run down through every band. In Magic test structures such a line costs 215 aF/um against 87 aF/um alone, and 82 aF for each metal2 track it crosses against 50 aF on metal4. Fix: the nodes run on metal4 3 um apart with the other straps between them, their drains are contacted in li, the starving devices have their drain in the middle, and the bands were reordered and packed closer. The nodes now carry 54.1 fF, and the core bench at the trial's currents runs 18% faster (signoff run on commit 41cd913). The whole oscillator has not been rerun.

**No room for the NMOS line filter.** The corner left of quadrant 0 held the PMOS line filter and had only strips 13 um wide left, against a 20 by 20 um capacitor and 4,400 um of resistor for the NMOS line. Fix: the NMOS line's bypass went into a small block above the PMOS filter, whose bypass gates it shares, and its resistor and capacitor into the empty corner right of quadrant 0, joined to the rest through the icoarse and vnc rings.

**Metal3 area at the node via stacks.** With the nodes on metal4, the metal3 under each via onto a node track was only the 0.38 um square pad of the via, under the 0.24 um2 minimum area (264 errors in Magic). Fix: a 0.7 um tall metal3 pad at each stack.

**Odd nodes lighter on metal4.** With the node runs in one row, slot A's out run and slot B's home run are the same node and face each other, so the odd nodes lost part of their fringe to ground and came out 2.5 fF lighter than the even ones. Fix: `node_trim` lengthens stage B's home track in its last band, where only supply tracks run beside it, so the trim adds no coupling to another node.

**Node drain strip left open.** A drain strip contacted only where its track crosses lost its contact when the track lay less than 0.25 um inside the diffusion edge, and LVS found 24 extra nets. Fix: the li contact goes as near the track as the diffusion allows, with metal1 from the contact to the track.

**Reference band shorted to the supply.** With the strip tracks spread over wide diffusions, the vpd track of the coarse mirror quarter MNMC fell on the row of the vss track of the band beside it, which runs left through the column straps, and LVS found vpd and vss as one net. Fix: the reference bands keep the plain track pitch.

**Rings moved into the filter corners.** A shorter column pulled the rings in with it, the NMOS line's resistor moved onto quadrant 1's bands and the filter corners no longer held their passives (DRC in both tools). Fix: the rings stay at a fixed distance from the centre whatever the height of the column (118 um then, 117 um since the vnc ring was removed with the NMOS line filter).

**Distance-4 couplings alternated.** Stage B's home track at the bottom of the park pull-up band faced stage B's latch-input gate track at the top of the latch switch band 0.8 um away, so n[k] and n[k+4] coupled 3.51 fF for an odd k and 3.06 fF for an even one. Fix: the latch switch band above the park pull-ups, which gives 3.076 and 3.079 fF.

**Close islands made the two stages face each other.** With each stage's starving islands moved closer to its centre, the first island of stage B ended in a node drain strip next to a source strip of stage A's second island, so odd nodes coupled up to 0.46 fF to stage nets that even nodes did not see. Fix: every starving island has its drain in the middle and sources at both ends. The even and odd spacings in the core bench still alternate, by 0.07 degree at tt_27C_1v80 (signoff run on commit 41cd913), which is not fixed (see docs/layout.md).

**Switching point not found closely enough.** With the larger stage, the pnoise bench's switching point from a 10 mV sweep left 12 nA in n1, over its 10 nA check (pnoise, tt_27C_1v80, commit 53fdbb9 before the fix). Fix: a second sweep of 0.1 mV steps round the first result, which leaves 0.4 nA.

**Pushing runs too short.** The two 14 ns pushing runs of pnoise held only one whole period after 4 ns at ss and ff with the present core, whose first edge comes near 4 ns. Fix: 20 ns runs.

**Headroom operating point in the static pattern.** A .nodeset at mid-supply did not keep the headroom bench's operating point at the metastable point, and it landed in the static latched pattern (every even node at 26 mV), so the starving devices read as deep in triode (headroom, CI bdbb1cf). Fix: the ring nodes are held at mid-supply by sources.

**Planted fault too close to its limit.** The coarse diode drawn as two copies, the planted fault of the first cut moved to the new table, still let the ring reach 293.1 MHz at code 31 at tt_27C_1v80, 0.3% under the function row, so its catch rested on a hair (osc on a patched copy of commit 53fdbb9). The PMOS diode drawn at the loop PMOS width moves frequency less (296.8 MHz at code 30) but the duty error to 3.8%, so the fault is now that slip, aimed at the duty row.

**Shared noise path weighted wrongly.** The pnoise bench turns the noise of the two starving gate lines into a fractional current with equal weights and multiplies it by one pushing gain. Modulating iref by 0.1% at 1 MHz gave 57.3 ppm of frequency modulation against the 33.0 ppm that this model predicts (`make modulation` on commit ddfb9b5, tt_27C_1v80), so the shared term reads about 4.8 dB low. Cause: at 1 MHz the PMOS line is filtered in the core and in the bias while the NMOS line is filtered in the bias alone, and the NMOS side carries most of the pushing, so the equal weights take half of the wrong line. Fix: the bench pushes each line alone, drawing 1% of its current from the PMOS diode or the fine diode, takes the NMOS line's gain as what is left of the gain from iref, and weights each line's noise by its share. On the same core the gains came out 0.513, 0.154 and -0.009 (NMOS, PMOS, fine) of 0.658, the model then predicts 50.8 ppm against the 57.3 ppm measured (ratio 1.13, `make modulation` with the benches of commit 54d4eff on the core of commit cc9dcb6), and the shared term at tt_27C_1v80 read -97.7 dBc/Hz and l1m_dbc -94.9 dBc/Hz, over the row (pnoise, the same tree). The remaining 13% is not explained yet.
