Design review
=============

The plan was reviewed before any circuit was designed, by working concrete
cases through it by hand. A second reading of the plan against the
specification added the cases S1 and S2, and a review of the first cut (its
netlists, benches and waveforms, a clean rerun of its CI and device-by-device
probes of a copy) added R11 to R15. Each line gives the failing case, its
severity, the fix that the design carries (or why there is none) and the test
or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The 10 uA reference, the DAC units and the core mirrors feed every stage
       at once, so their noise is frequency modulation that a sum of eight
       independent stage sources cannot show. Unfiltered, the reference alone
       reaches about -93 dBc/Hz at 1 MHz.
     - high
     - The DAC gate line is low-passed in the bias (about 400 kOhm into 1.9 pF
       and the DAC gates) and the PMOS starving gates in the core (2.2 MOhm
       into 1.8 pF). The NMOS line stays unfiltered, because no bypass
       released a filter on it cleanly at every corner, and its coarse diode
       is 13/3 for low flicker.
     - The pnoise bench prints ring_dbc, shared_dbc and l1m_dbc at every
       corner, with the five largest contributors of both spectra, and weights
       each gate line by its own pushing gain. On the drawn core l1m_dbc is
       -96.3, -103.7 and -96.0 dBc/Hz at tt, ss and ff (ring terms -98.8,
       -117.2 and -102.9, shared terms -99.9, -103.9 and -96.9, CI e4b1842),
       so the row is met at every corner.
       The 0.1% iref modulation at 1 MHz (``make modulation``) gave 57.3 ppm
       against 50.8 ppm from the bench's model of the shared path (the benches
       of commit 54d4eff on the core of commit cc9dcb6), so the shared term may
       read about 1 dB low. With equal weights the model had predicted 33.0
       ppm. The plan's -103 dBc/Hz for each term is missed (pending).
   * - R2
     - The static pattern (even nodes low, odd nodes high) is stable whenever
       normal running is, so any start that skips the park can lock there. A
       supply ramp with en high or an open iref was never parked.
     - high
     - run is made in aucro_bias from a timer charged by a copy of the
       reference current and reset while en is low, so run stays low while en
       is low, while iref is absent and for about 15 to 21 ns after both are
       good. The park devices set a snapshot of the running mode meanwhile.
     - The startup bench (cleared, skewed and supply-ramp starts, with a check
       of the .ic values at t = 0) at every corner, the park bench (iref open)
       and the static bench in ``make check``. The static bench releases the
       ring from the static pattern with run high at coarse 31 and fine 15 and
       shows that it holds (even nodes at 0.05 V and odd nodes at 1.76 V after
       10 ns at tt_27C_1v80, CI bdbb1cf). A .nodeset operating point converged
       to the metastable point instead, so a transient documents the state.
   * - R3
     - A PMOS diode over an NMOS DAC leaves about 0.3 V for the DAC at
       ss_n40C_1v62, too little for a cascode, a unit and a switch.
     - high
     - PMOS cascode DACs source into NMOS diode references in the core. The
       output switch sits below the cascodes and is a 40 um PMOS with an NMOS
       beside it.
     - The headroom bench (``make headroom``, in ``make check``), recorded in
       the design notes: every DAC and bias device keeps at least 54.8 mV at
       ss_n40C_1v62, coarse 31, and the core coarse mirror MNMC 40.7 mV against
       50 (pending). The tuning and fine benches at ss_n40C_1v62 meet their
       rows.
   * - R4
     - The spacing of a mismatched stage follows equation (2) of the paper, not
       equation (5), so starving devices sized from (5) come out about ten
       times too small.
     - high
     - The starving devices are sized from equation (2) over all stages with
       the geometry factor on the nfet mismatch, and now set the stage current
       (R11).
     - The osc bench over the 30 mismatch samples of the spacing row (1.039
       degrees at worst, sigma 0.318 degrees, CI bdbb1cf) and ``make
       sensitivity`` (design notes, Matching). The one-stage sigma_k block
       bench has not been built; the threshold steps stand in for it.
   * - R5
     - A spacing sigma of 0.6 degrees fails the 2 degree row over 240 spacings
       one seed set in five.
     - medium
     - The adjacent-spacing sigma is budgeted at 0.45 degrees, with 0.1 degree
       kept for the even and odd node difference.
     - osc prints spacing_sigma_deg beside spacing_err_deg. The 200-sample run
       (``make mismatch200`` on commit 53fdbb9, same core and buffers) gives
       1.204 degrees at worst and a sigma of 0.309 degrees over 1,600 spacings,
       against 0.327 degrees predicted from the threshold steps.
   * - R6
     - The bench list needs about 13,900 CPU seconds, 116 minutes on two cores.
     - high
     - Every bench but startup starts from the park snapshot with the bias at
       its operating point, searches take at most five runs, the transients
       use a 10 ps step, and pnoise runs three injections at a time.
     - Every bench prints cpu_s. The whole of .ci/run took 30 minutes on 8
       cores for CI bdbb1cf on the schematic, 61 minutes for CI e4b1842,
       whose benches simulate the extracted core finger by finger, and 21.5
       minutes for CI 50b721a, which merges the parallel fingers of the
       extraction. The whole CI has not been timed on two cores (pending).
   * - R7
     - Coarse range, coarse step and fine range did not fit together, and code
       31 at ss had 0.7% margin before extraction.
     - medium
     - The coarse DAC spans 66 to 237 uA in units of 5.5 uA. On the drawn core
       at fine 8 code 0 is at most 181.0 MHz at every corner and 175.9 MHz at
       its crossing, and code 31 reaches 397.3 and 459.8 MHz at tt and ff,
       373.2 MHz at its crossing, but only 316.5 MHz at ss_n40C_1v62, under
       the row (pending). The coarse step near 300 MHz is 2.40% at tt and
       3.14% at ff, and fifteen fine steps cover 0.57 of it at tt, both
       pending.
     - The tuning and fine benches at every corner and at the two crossing rows
       (CI e4b1842).
   * - R8
     - A single-ended buffer threshold moves about 48 mV at ss_n40C_1v62, 2 to
       3% of duty against a 1% share.
     - medium
     - Each buffer senses n[j] against n[j+4] with two equal inverter halves,
       and a cross-coupled pair at the second level averages their edges.
     - osc duty_err_pct at every corner (0.39%, 0.72% and 0.06% at tt, ss and
       ff, CI bdbb1cf). At the crossings outside CI the duty error is 0.39% at
       ss_n40C_1v62 with 1.98 V, 0.37% at ff_85C_1v98 with 1.62 V, 0.06% at ff
       with high passives and 0.72% at ss with low passives (osc on commit
       12d7561).
   * - R9
     - Four-fold rotation maps even nodes only onto even nodes, so a class
       capacitance difference makes the spacings alternate.
     - medium
     - The drawn core (layout/aucro_core.tcl) repeats one quadrant four times
       by rotation, puts a grounded shield between every pair of node bus
       tracks and gives every internal net of a quadrant's two stages the same
       wire with tuned dummy track lengths.
     - ``make node-caps``: the eight extracted node capacitances are 54.083
       fF (even) and 54.089 fF (odd), a spread of 0.011% against 0.5%. The
       whole-IP benches simulate the extraction, and the nominal osc runs give
       spacing errors of 0.068, 0.073 and 0.042 degrees at tt, ss and ff, so
       any even and odd alternation stays under 0.1 degree (osc, CI e4b1842).
       The core bench gives core_spacing 0.071, 0.049 and 0.044 degrees (extracted core with
       schematic buffers, CI e4b1842).
   * - R10
     - The large starving devices put about 3 pF on the coarse gate pair, which
       the DAC must charge after enable before the ring can start.
     - medium
     - The DACs and the core references are switched on by the early enable
       (on, onb) while the ring stays parked, and the PMOS line filter stays
       bypassed for 35 to 99 ns after run rises. run still rises before the
       lines have settled, which is pending.
     - startup prints line_settle_ns and run_delay_ns at every corner (lines
       within 1% after 30.9 to 36.4 ns, run after 14.7 to 21.7 ns, CI
       e4b1842).
   * - R11
     - At a node's crossing the starving devices sat in triode and the charge
       stored between them and the minimum-length inverters went onto the node,
       so the inverters carried two to six times the starving current and set
       the mismatch (5.02 degrees worst of 30 samples) and the flicker noise
       (ring term -84.6 dBc/Hz).
     - high
     - Each stage has its switches at the rails and its starving devices at the
       node (MNS 14/0.5, MPS 64/0.15), with wide switches, and the NMOS side is
       the stronger at a crossing so the ring runs one mode.
     - The crossing bench (``make crossing``, in ``make check``) at every
       corner: the loop starving devices keep +528 to +667 mV over Vdsat at the
       crossings of n1 (CI e4b1842, schematic), where the first cut's loop PMOS was 121 mV into triode
       and its node device moved 2.46 times the starving charge (design notes,
       The stage). ``make sensitivity`` gives the threshold steps per device.
       70 ns runs at ff_85C_1v98 at codes 0, 15 and 31 show rail-to-rail nodes
       in every cycle (a study deck on the present stage).
   * - R12
     - The pnoise restart from a saved state left the saved waveform by about
       31 mV at ss_n40C_1v62 and ff_85C_1v98, so the noise row had one corner
       of three.
     - high
     - No restarts. Every injection run repeats the reference run from the park
       snapshot, and the bench checks that the two agree before the pulse.
     - pnoise prints l1m_dbc, ring_dbc, shared_dbc and history_step_mv at every
       corner (figures at all three corners, history_step_mv 0, CI e4b1842).
   * - R13
     - The shared bias-chain noise alone gave -93.6 dBc/Hz at tt, mostly from
       the core's coarse diode and the filter's own resistors.
     - high
     - The PMOS starving line is low-passed in the core after the last mirror.
       A filter on the NMOS line with a PMOS bypass in its own well took the
       shared term at tt to -109.5 dBc/Hz, but its release moved the line by
       millivolts and the ring by over 1% at some corner, so it was taken out
       (design failures, Core). The NMOS line is unfiltered, the DAC gate line
       keeps its filter in the bias, and the coarse diode is 13/3.
     - pnoise prints the five largest contributors of the stage and of the
       shared chain with their flicker and thermal parts at every corner (on
       the schematic at tt the coarse diode gives 29% of the shared noise, the
       bias filter resistors 46%, and the loop switch MNI0 89% of the stage
       noise). The bench now weights the lines by their measured pushing
       gains, which the 0.1% iref modulation at 1 MHz confirms within a factor
       of 1.13.
   * - R14
     - When en rose, the DAC switch-on pulled the filtered DAC gate line low,
       and through the filter alone it came back over microseconds, so the ring
       ran 11% fast long after the start.
     - high
     - The mirror branch carries 80 uA, and a second timer keeps the bias
       filter bypassed by a wide transmission gate for 50 to 74 ns after en,
       so the diode restores the line to within 0.2 mV first.
     - startup prints freq_error_pct, held at 1% at every corner by the row
       startup_frequency of signoff/aucro.toml (0.89%, 0.98% and 0.95% at tt,
       ss and ff on the drawn core, CI e4b1842; 19.3% at tt on the first cut). Outside CI it
       misses at two crossings, 1.33% at ff_85C_1v98 with 1.62 V and 1.01% at
       ss_n40C_1v62 with low passives (pending).
   * - R15
     - The buffers carried more than half of the spacing variance (1.17 of 1.43
       degrees predicted), and the plan's nfet geometry factor was low.
     - high
     - The buffer input inverters are 2.7/0.3 and 9/0.15 (2.16 um^2 per pin)
       and the second level is averaged by a cross-coupled pair.
     - ``make sensitivity`` covers every device of one buffer, and the
       30-sample and 200-sample runs show the sum (the buffers are predicted at
       0.217 degrees against 0.28 on the schematic, and the whole spacing sigma
       is 0.273 degrees over 30 samples on the drawn core, worst 0.864 degrees,
       CI e4b1842).
   * - S1
     - With run as the only DAC enable, the DACs could not charge the gate
       lines that run has to wait for, so the ring would either never start or
       start on uncharged lines.
     - high
     - aucro_bias gives the DACs an early enable (on, onb) from en, and run
       follows from a timer charged by a copy of the reference current.
     - startup at every corner (run_delay_ns and line_settle_ns).
   * - S2
     - With a fixed 10 uA reference the ramp rate does not follow the supply,
       so the tuning range is worst at fast, hot and 1.62 V for code 0 and at
       slow, cold and 1.98 V for code 31, which the locked corners do not
       reach.
     - high
     - Two rows of the project's own configuration hold the tuning bench to the
       range limits at those two crossings.
     - tuning at ff_85C_1v98 with vdd 1.62 and at ss_n40C_1v62 with vdd 1.98 in
       every signoff run (175.9 and 373.2 MHz on the drawn core, CI e4b1842).
