# AUCRO

AUCRO is an eight-phase latch-coupled ring oscillator, a hard IP block on SKY130 for the high-resolution timer of a microcontroller. It gives eight clock phases 45 degrees apart at 300 MHz, so that a 300 MHz counter resolves 417 ps. The ring is made of current-starved nfet_01v8 and pfet_01v8 inverters at 1.8 V. A 5-bit coarse DAC sets the loop current, a 4-bit fine DAC sets the latch current, a cascode bias mirror takes a 10 uA reference and parks the ring in power-down, and eight buffers drive flip-flop clock pins.

```
  iref   en                         coarse[4:0]           fine[3:0]
   |     |                               |                    |
+--v-----v-----------+ vbp, vbpc  +------v------+      +------v------+
| aucro_bias         |----------->| aucro_dac5  |      | aucro_dac4  |
| mirror, RC filter, |----------->| PMOS cascode|      | PMOS cascode|
| enable, run timer  | on, onb    +------+------+      +------+------+
+---------+----------+                   | icoarse            | ifine
          | run, runb                    |                    |
+---------v------------------------------v--------------------v------+
| aucro_core   NMOS references, 8 starved loop inverters, 4 starved  |
|              latches between n[i] and n[i+4], park devices          |
+-----------------------------------+--------------------------------+
                                    | n[7:0]
                   8 x aucro_buf    | ph[k] from n[5k mod 8] against n[(5k+4) mod 8]
                                    v
                                 ph[7:0] -> flip-flop clock pins
```

## Results

The figures below come from the schematic (every block as transistors with estimated wire loads). The run "CI 4af7599" is `.ci/run` on a clean clone of commit 4af7599 with an empty HOME on 8 cores, on 2026-12-25. It took 16 minutes 11 seconds (77 CPU minutes), and its `signoff run` ended SIGNOFF OPEN. The table was written by `tools/results_table.py` from that run's `build/signoff/aucro/spec/values.csv`. Rows of the extracted core (range_low, range_high, spacing, phase_noise) are judged on the schematic until the core is drawn. The two last rows are the project's own, at the supply crossings that the locked corners do not reach.

| Row | Figure | Limit | Worst at | Source | Status | Run |
|---|---|---|---|---|---|---|
| function_tt | 299 MHz | 294 to 306 MHz | tt_27C_1v80 | schematic | met on the schematic | CI 4af7599 |
| function | 297.6 MHz | 294 to 306 MHz | ss_n40C_1v62 | schematic | met on the schematic | CI 4af7599 |
| range_low | 204.2 MHz | at most 250 MHz | ff_85C_1v98 | schematic | met on the schematic | CI 4af7599 |
| range_high | 373.4 MHz | at least 350 MHz | ss_n40C_1v62 | schematic | met on the schematic | CI 4af7599 |
| fine_step_min | 0.06874 % | at least 0.05 % | ss_n40C_1v62 | schematic | met on the schematic | CI 4af7599 |
| fine_step_max | 0.194 % | at most 0.3 % | ff_85C_1v98 | schematic | met on the schematic | CI 4af7599 |
| spacing | 5.022 deg | at most 2 deg | tt_27C_1v80 sample 20 | schematic | missed on the schematic | CI 4af7599 |
| phase_noise | none | at most -95 dBc/Hz | | | not measured | CI 4af7599 |
| duty | 1.058 % | at most 3 % | ss_n40C_1v62 | schematic | met on the schematic | CI 4af7599 |
| startup | 23.66 ns | at most 50 ns | tt_27C_1v80 | schematic | met on the schematic | CI 4af7599 |
| supply_current | 0.979 mA | at most 3 mA | tt_27C_1v80 | schematic | met on the schematic | CI 4af7599 |
| model_agreement | none | at most 3 % | | | not measured | CI 4af7599 |
| phase_noise_stretch (stretch) | none | at most -100 dBc/Hz | | | not measured (stretch) | CI 4af7599 |
| spacing_stretch (stretch) | 5.022 deg | at most 1 deg | tt_27C_1v80 sample 20 | schematic | missed on the schematic (stretch) | CI 4af7599 |
| range_low_fast_low_supply | 241.9 MHz | at most 250 MHz | ff_85C_1v98 vdd=1.62 | schematic | met on the schematic | CI 4af7599 |
| range_high_slow_high_supply | 377 MHz | at least 350 MHz | ss_n40C_1v62 vdd=1.98 | schematic | met on the schematic | CI 4af7599 |

The pnoise bench gave -84.1 dBc/Hz at tt_27C_1v80 in that run (ring term -84.6, shared term -93.6, an impulse-sensitivity estimate). At the two other corners its restart from the saved state did not join the saved waveform, so it gave no figure and the row counts as not measured.

Rows that are not met stand in `signoff/pending` with their figure and reason, and CI prints that list.

## Commands

On a fresh machine with the kit, ngspice, xschem and `signoff` installed:

```
.ci/run          # the whole check: Python environment, netlists, pytest, signoff run
make             # the osc bench at tt_27C_1v80: code, frequency, spacings, duty, current
```

`.ci/run` calls `make check`, which is the test command of the project. It builds the netlists, runs pytest, runs the park bench (iref open) and the headroom bench, which no row reads and `signoff run` therefore leaves out, and then runs `signoff run` whole and prints `signoff/pending`. Other targets are `make netlists`, `make test` (pytest), `make headroom` (Vds minus Vdsat of every current source, cascode and mirror device at ss_n40C_1v62, coarse 31, at fine 0 and at fine 15, which is now the largest fine current) and `make park` (iref open).

## Sign-off

The project needs `signoff`, the sign-off command that judges the benches against the rows of the specification in `signoff/aucro.limits.toml`, a locked copy that the project does not edit. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Layout of the repository

| Path | Content |
| --- | --- |
| xschem/ | leaf schematics and symbols, written by xschem/generate.py from the device tables in xschem/cells |
| spice/aucro.spice | hand-written top level with the eight buffers and the wire loads |
| benches/ | ngspice decks and their scripts, one bench each |
| aucro/ | Python measurement package (phases, trim search, start-up, phase-noise estimate) |
| tests/ | pytest on synthetic waveforms, tests/cases and tests/faults |
| signoff/ | sign-off configuration, locked limits, pending list |
| docs/ | design notes and design failures |
| doc/design_review.rst | design review table |

The schematics are generated files: `xschem/generate.py` writes each `.sch` and `.sym` from its table in `xschem/cells`, and both are committed. Netlists, waveforms and run folders go to `build/` and are never committed.
