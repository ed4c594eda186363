Design review
=============

The plan was reviewed before any circuit was designed, by working concrete
cases through it by hand. A second reading of the plan against the
specification added the cases S1 and S2. Each line gives the failing case,
its severity, the fix that the design carries (or why there is none) and the
test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The 10 uA reference, the DAC units and the core mirrors feed every
       stage at once, so their noise is frequency modulation that a sum of
       eight independent stage sources cannot show. Unfiltered, the
       reference alone reaches about -93 dBc/Hz at 1 MHz.
     - high
     - The PMOS gate line is low-passed by about 400 kOhm of high-resistance
       poly and 1.9 pF of MIM capacitance plus the DAC gates. The filter
       stays biased in power-down and is bypassed while run is low.
     - The pnoise bench prints ring_dbc, shared_dbc and l1m_dbc at every
       corner. At tt the shared term is -93.6 dBc/Hz and the total -84.1
       (CI 4af7599), so the row is pending. The iref modulation transient
       outside CI has not been run.
   * - R2
     - The static pattern (even nodes low, odd nodes high) is stable
       whenever normal running is, so any start that skips the park can
       lock there. A supply ramp with en high or an open iref was never
       parked.
     - high
     - run is made in aucro_bias from a timer charged by a copy of the
       reference current and reset while en is low, so run stays low while
       en is low, while iref is absent and for about 16 ns after both are
       good. The park devices set a snapshot of the running mode meanwhile.
     - The startup bench (cleared, skewed and supply-ramp starts, with a
       check of the .ic values at t = 0) at every corner, and the park bench
       (iref open) at tt in ``make check``. The .nodeset operating point on
       the static pattern has not been run.
   * - R3
     - A PMOS diode over an NMOS DAC leaves about 0.3 V for the DAC at
       ss_n40C_1v62, too little for a cascode, a unit and a switch.
     - high
     - PMOS cascode DACs source into NMOS diode references in the core. The
       output switch sits below the cascodes and is a 40 um PMOS with an
       NMOS beside it.
     - The headroom bench (``make headroom``), recorded in the design notes:
       every DAC and bias device keeps at least 76 mV, and the core coarse
       mirror MNMC is 10 mV into triode (pending). The tuning and fine
       benches at ss_n40C_1v62 meet their rows.
   * - R4
     - The spacing of a mismatched stage follows equation (2) of the paper,
       not equation (5), so starving devices sized from (5) come out about
       ten times too small.
     - high
     - The starving devices are sized from equation (2) over all stages with
       the geometry factor on the nfet mismatch (design notes, Matching).
     - The osc bench over the 30 mismatch samples of the spacing row gives
       5.02 degrees (pending), because the minimum-length inverter devices
       dominate. The one-stage sigma_k block bench has not been built.
   * - R5
     - A spacing sigma of 0.6 degrees fails the 2 degree row over 240
       spacings one seed set in five.
     - medium
     - The adjacent-spacing sigma is budgeted at 0.45 degrees, with 0.1
       degree kept for the even and odd node difference.
     - osc prints spacing_sigma_deg beside spacing_err_deg. The 200-sample
       run outside CI has not been run.
   * - R6
     - The bench list needs about 13,900 CPU seconds, 116 minutes on two
       cores.
     - high
     - Every bench but startup starts from the park snapshot with the bias
       at its operating point, searches take at most four runs, and the
       transients use a 10 ps step, which agrees with a 2 ps step within
       0.005 degree and 0.01 MHz.
     - Every bench prints cpu_s. The whole CI has not been timed on two
       cores.
   * - R7
     - Coarse range, coarse step and fine range did not fit together, and
       code 31 at ss had 0.7% margin before extraction.
     - medium
     - The coarse DAC spans 80 to 235 uA, which meets the range at every
       corner (code 0 at most 204 MHz, code 31 at least 373 MHz). The coarse
       step near 300 MHz is 2.5% at tt_27C_1v80, and fifteen fine steps
       cover only 0.6 of it, which is pending.
     - The tuning and fine benches at every corner (fine prints
       coarse_step_pct and span_over_coarse_step), CI 4af7599.
   * - R8
     - A single-ended buffer threshold moves about 48 mV at ss_n40C_1v62,
       2 to 3% of duty against a 1% share.
     - medium
     - Each buffer senses n[j] against n[j+4] with two equal inverter halves,
       and a cross-coupled pair at the second level averages their edges.
     - osc duty_err_pct at every corner. The crossings outside CI have not
       been run.
   * - R9
     - Four-fold rotation maps even nodes only onto even nodes, so a class
       capacitance difference makes the spacings alternate.
     - medium
     - The schematic gives every node the same wire load. The core layout
       is not drawn yet and is on the pending list.
     - The extracted node capacitances and the n[1] injections of pnoise.
       The extraction does not exist yet.
   * - R10
     - The large starving devices put about 3 pF on the coarse gate pair,
       which the DAC must charge after enable before the ring can start.
     - medium
     - The DACs and the core references are switched on by the early
       enable (on, onb) while the ring stays parked, and run waits for the
       timer. The timer is still shorter than the line settling, which is
       pending.
     - startup prints line_settle_ns (22.9 to 32.7 ns) and run_delay_ns
       (13.7 to 19.7 ns) at every corner, and the ring settles within 24 ns
       (CI 4af7599).
   * - S1
     - With run as the only DAC enable, the DACs could not charge the gate
       lines that run has to wait for, so the ring would either never start
       or start on uncharged lines.
     - high
     - aucro_bias gives the DACs an early enable (on, onb) from en, and run
       follows from a timer charged by a copy of the reference current.
     - startup at every corner (run_delay_ns and line_settle_ns).
   * - S2
     - With a fixed 10 uA reference the ramp rate does not follow the
       supply, so the tuning range is worst at fast, hot and 1.62 V for
       code 0 and at slow, cold and 1.98 V for code 31, which the locked
       corners do not reach.
     - high
     - Two rows of the project's own configuration hold the tuning bench to
       the range limits at those two crossings. The resized core meets
       them, at 241.9 MHz for code 0 and 377.0 MHz for code 31.
     - tuning at ff_85C_1v98 with vdd 1.62 and at ss_n40C_1v62 with vdd
       1.98 in every signoff run (CI 4af7599).
