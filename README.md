# AUCRO

AUCRO is an eight-phase latch-coupled ring oscillator, a hard IP block on SKY130 for the high-resolution timer of a microcontroller. It gives eight clock phases 45 degrees apart at 300 MHz, so that a 300 MHz counter resolves 417 ps. The ring is made of current-starved nfet_01v8 and pfet_01v8 stages at 1.8 V, each with its switches at the rails and its starving devices at the node. A 5-bit coarse DAC sets the loop current, a 4-bit fine DAC sets the latch current, a cascode bias mirror takes a 10 uA reference and parks the ring in power-down, and eight buffers drive flip-flop clock pins.

```
  iref   en                         coarse[4:0]           fine[3:0]
   |     |                               |                    |
+--v-----v-----------+ vbp, vbpc  +------v------+      +------v------+
| aucro_bias         |----------->| aucro_dac5  |      | aucro_dac4  |
| mirror, RC filter  |----------->| PMOS cascode|      | PMOS cascode|
| with held bypass,  | on, onb    +------+------+      +------+------+
| enable, run timer  |                   | icoarse            | ifine
+---------+----------+                   |                    |
          | run, runb                    |                    |
+---------v------------------------------v--------------------v------+
| aucro_core   NMOS references, PMOS gate-line low-pass, 8 starved    |
|              loop stages, 4 starved latches between n[i] and n[i+4],|
|              park devices                                           |
+-----------------------------------+--------------------------------+
                                    | n[7:0]
                   8 x aucro_buf    | ph[k] from n[5k mod 8] against n[(5k+4) mod 8]
                                    v
                                 ph[7:0] -> flip-flop clock pins
```

## Results

The figures below come from the schematic (every block as transistors with estimated wire loads). The run "CI bdbb1cf" is `.ci/run` on a clean clone of commit bdbb1cf with an empty HOME on 8 cores, on 2026-12-25, which took 30 minutes while a 200-sample mismatch run shared the machine, and whose `signoff run` ended SIGNOFF OPEN. Later commits changed the headroom bench, added the drawn core with its own configuration and changed documents, and none of them touched a circuit or a bench that a row reads. The table was written by `tools/results_table.py` from that run's `build/signoff/aucro/spec/values.csv`. The core is drawn (layout/aucro_core.tcl) and passes DRC and LVS in signoff/aucro_core.toml, but the whole-IP configuration does not simulate the extraction yet, so the rows of the extracted core (range_low, range_high, spacing, phase_noise) are judged on the schematic. The last three rows are the project's own: the supply crossings that the locked corners do not reach, and the frequency error after enable.

| Row | Figure | Limit | Worst at | Source | Status | Run |
|---|---|---|---|---|---|---|
| function_tt | 297.7 MHz | 294 to 306 MHz | tt_27C_1v80 | schematic | met on the schematic | CI bdbb1cf |
| function | 294.8 MHz | 294 to 306 MHz | ff_85C_1v98 | schematic | met on the schematic | CI bdbb1cf |
| range_low | 216.7 MHz | at most 250 MHz | ff_85C_1v98 | schematic | met on the schematic | CI bdbb1cf |
| range_high | 365 MHz | at least 350 MHz | ss_n40C_1v62 | schematic | met on the schematic | CI bdbb1cf |
| fine_step_min | 0.07048 % | at least 0.05 % | ff_85C_1v98 | schematic | met on the schematic | CI bdbb1cf |
| fine_step_max | 0.2586 % | at most 0.3 % | ss_n40C_1v62 | schematic | met on the schematic | CI bdbb1cf |
| spacing | 1.039 deg | at most 2 deg | tt_27C_1v80 sample 27 | schematic | met on the schematic | CI bdbb1cf |
| phase_noise | -96.32 dBc/Hz | at most -95 dBc/Hz | tt_27C_1v80 | schematic | met on the schematic | CI bdbb1cf |
| duty | 0.7221 % | at most 3 % | ss_n40C_1v62 | schematic | met on the schematic | CI bdbb1cf |
| startup | 30.78 ns | at most 50 ns | ss_n40C_1v62 | schematic | met on the schematic | CI bdbb1cf |
| supply_current | 1.877 mA | at most 3 mA | tt_27C_1v80 | schematic | met on the schematic | CI bdbb1cf |
| model_agreement | none | at most 3 % | | | not measured | CI bdbb1cf |
| phase_noise_stretch (stretch) | -96.32 dBc/Hz | at most -100 dBc/Hz | tt_27C_1v80 | schematic | missed on the schematic (stretch) | CI bdbb1cf |
| spacing_stretch (stretch) | 1.039 deg | at most 1 deg | tt_27C_1v80 sample 27 | schematic | missed on the schematic (stretch) | CI bdbb1cf |
| range_low_fast_low_supply | 210.6 MHz | at most 250 MHz | ff_85C_1v98 vdd=1.62 | schematic | met on the schematic | CI bdbb1cf |
| range_high_slow_high_supply | 421.4 MHz | at least 350 MHz | ss_n40C_1v62 vdd=1.98 | schematic | met on the schematic | CI bdbb1cf |
| startup_frequency | 0.9856 % | at most 1 % | ss_n40C_1v62 | schematic | met on the schematic | CI bdbb1cf |

The phase-noise figure is an impulse-sensitivity estimate from charge injection and .noise at the switching point, not a periodic-noise analysis. In that run it gave -96.3, -102.5 and -97.4 dBc/Hz at tt, ss and ff (ring terms -98.0, -114.8 and -100.8, shared terms -101.2, -102.8 and -100.0). The spacing sigma over the 240 spacings of the 30 samples is 0.318 degrees.

A check of the estimate outside CI (`make modulation` on commit ddfb9b5, 0.1% of iref at 1 MHz) found the shared path 1.74 times stronger than the bench models it, because the bench weights the two starving gate lines equally. With the measured weight the estimate at tt_27C_1v80 would be about -94.1 dBc/Hz, just over the -95 dBc/Hz row, so the phase-noise figure of the table must be read with that correction until the bench weights each line by its own pushing gain (signoff/pending, shared_term_weighting).

The drawn core, 245 um square, passes DRC (KLayout and Magic) and LVS (netgen), its eight extracted node capacitances agree within 0.046%, and its core_spacing row gives at most 0.045 degrees on the extracted core with schematic buffers (`signoff run signoff/aucro_core.toml` on commit 12d7561). Its node wiring of about 105 fF is far above the 5 fF that the schematic assumes, and a trial of the whole oscillator on the extraction reached only 282 MHz at code 31 at ss_n40C_1v62, so the extraction waits for a leaner drawing before the whole-IP rows use it (docs/layout.md).

Rows that are not met stand in `signoff/pending` with their figure and reason, and CI prints that list.

## Commands

On a fresh machine with the kit, ngspice, xschem, Magic, Netgen, KLayout and `signoff` installed:

```
.ci/run          # the whole check: Python environment, netlists, layout, pytest, both signoff runs
make             # the osc bench at tt_27C_1v80: code, frequency, spacings, duty, current
```

`.ci/run` calls `make check`, which is the test command of the project. It builds the netlists and the drawn core, runs pytest, runs the benches that no row reads (park with iref open, headroom, crossing at every corner, static), and then runs `signoff run` whole on signoff/aucro.toml and on signoff/aucro_core.toml and prints `signoff/pending`. Other targets:

| Target | What it runs |
|---|---|
| `make netlists`, `make layout`, `make test` | cell netlists, build/gds/aucro_core.gds, pytest |
| `make headroom` | Vds minus Vdsat of every current source, cascode and mirror device at ss_n40C_1v62, coarse 31, fine 0 and 15, with the ring nodes at mid-supply |
| `make crossing` | the stacks that drive n1 at its crossings, at every corner |
| `make static`, `make park` | the static latched pattern with run high, and the ring with iref open |
| `make core-signoff` | `signoff run` of the drawn core alone |
| `make sensitivity` | 10 mV threshold steps in stage 0 and in the buffer of ph0 (outside CI) |
| `make mismatch200` | the osc bench over 200 mismatch samples (outside CI) |
| `make modulation` | 0.1% of iref at 1 MHz against the pushing gain (outside CI) |
| `make png` | the pictures of the drawn core in docs/ |

`tools/passive_crossing.py` reruns a bench with the resistors and capacitors of the other process extreme, and `tools/sensitivity_table.py` turns a sensitivity run into the table of the design notes.

## Sign-off

The project needs `signoff`, the sign-off command that judges the benches against the rows of the specification. signoff/aucro.toml holds every row of the whole IP and includes signoff/aucro.limits.toml, and signoff/aucro_core.toml holds the drawn core with DRC, LVS and its core_spacing row and includes signoff/aucro_core.limits.toml. Both limits files are locked copies that the project does not edit. The last line of a run is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Layout of the repository

| Path | Content |
| --- | --- |
| xschem/ | leaf schematics and symbols, written by xschem/generate.py from the device tables in xschem/cells |
| spice/aucro.spice | hand-written top level with the eight buffers and the wire loads |
| layout/aucro_core.tcl | Magic script of the drawn core |
| benches/ | ngspice decks and their scripts, one bench each |
| aucro/ | Python measurement package (phases, trim search, start-up, phase-noise estimate, netlist edits) |
| tests/ | pytest on synthetic waveforms, tests/cases and tests/faults |
| tools/ | results table, sensitivity table, passive crossing runs, node capacitances, layout pictures |
| signoff/ | sign-off configurations, locked limits, pending list |
| docs/ | design notes, drawn core, design failures, pictures of the layout |
| doc/design_review.rst | design review table |

The schematics are generated files: `xschem/generate.py` writes each `.sch` and `.sym` from its table in `xschem/cells`, and both are committed. Netlists, the GDS, waveforms and run folders go to `build/` and are never committed.
