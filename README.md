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

The run "CI 0bca5d8" is `.ci/run` on a clean clone of commit 0bca5d8 with an empty HOME on 8 cores, on 2026-12-26, which took 20.3 minutes and ended SIGNOFF OPEN for both configurations. In it the whole-IP benches simulate the drawn core from its extraction (capacitance only, 54 fF of wiring per ring node, parallel fingers merged by `tools/merge_fingers.py`) and the DACs, bias and buffers as schematics, and the model bench runs the Verilog-A model against them. signoff words every status "on the schematic" while any cell has no layout, so the Source column names what was extracted, and the model row names the model. The table was written by `tools/results_table.py` from that run's `build/signoff/aucro/spec/values.csv`. Its figures are the same as those of CI c05d3f3. The commit after it changes the results tool, the by-hand sweep deck and text, and no circuit or CI bench. The last three rows are the project's own: the supply crossings that the locked corners do not reach, and the frequency error after enable. The startup figures start with every core node at 0 V, the PMOS gate line too, but for the odd ring nodes of the skewed start, which start at the supply. In power-down that line sits near the supply, so an enable from power-down settles later than these figures.

| Row | Figure | Limit | Worst at | Source | Status | Run |
|---|---|---|---|---|---|---|
| function_tt | 303.3 MHz | 294 to 306 MHz | tt_27C_1v80 | extracted aucro_core, other cells schematic | met on the schematic | CI 0bca5d8 |
| function | 304.5 MHz | 294 to 306 MHz | ff_85C_1v98 | extracted aucro_core, other cells schematic | met on the schematic | CI 0bca5d8 |
| range_low | 181 MHz | at most 250 MHz | ff_85C_1v98 | extracted aucro_core, other cells schematic | met on the schematic | CI 0bca5d8 |
| range_high | 316.5 MHz | at least 350 MHz | ss_n40C_1v62 | extracted aucro_core, other cells schematic | missed on the schematic | CI 0bca5d8 |
| fine_step_min | 0.06168 % | at least 0.05 % | ff_85C_1v98 | extracted aucro_core, other cells schematic | met on the schematic | CI 0bca5d8 |
| fine_step_max | 0.2323 % | at most 0.3 % | ss_n40C_1v62 | extracted aucro_core, other cells schematic | met on the schematic | CI 0bca5d8 |
| spacing | 0.8827 deg | at most 2 deg | tt_27C_1v80 sample 16 | extracted aucro_core, other cells schematic | met on the schematic | CI 0bca5d8 |
| phase_noise | -96.02 dBc/Hz | at most -95 dBc/Hz | ff_85C_1v98 | extracted aucro_core, other cells schematic | met on the schematic | CI 0bca5d8 |
| duty | 0.8539 % | at most 3 % | ss_n40C_1v62 | extracted aucro_core, other cells schematic | met on the schematic | CI 0bca5d8 |
| startup | 35.59 ns | at most 50 ns | ss_n40C_1v62 | extracted aucro_core, other cells schematic | met on the schematic | CI 0bca5d8 |
| supply_current | 2.354 mA | at most 3 mA | tt_27C_1v80 | extracted aucro_core, other cells schematic | met on the schematic | CI 0bca5d8 |
| model_agreement | 3.771 % | at most 3 % | ff_85C_1v98 | model against extracted aucro_core, other cells schematic | missed on the schematic | CI 0bca5d8 |
| phase_noise_stretch (stretch) | -96.02 dBc/Hz | at most -100 dBc/Hz | ff_85C_1v98 | extracted aucro_core, other cells schematic | missed on the schematic (stretch) | CI 0bca5d8 |
| spacing_stretch (stretch) | 0.8827 deg | at most 1 deg | tt_27C_1v80 sample 16 | extracted aucro_core, other cells schematic | met on the schematic (stretch) | CI 0bca5d8 |
| range_low_fast_low_supply | 175.9 MHz | at most 250 MHz | ff_85C_1v98 vdd=1.62 | extracted aucro_core, other cells schematic | met on the schematic | CI 0bca5d8 |
| range_high_slow_high_supply | 373.2 MHz | at least 350 MHz | ss_n40C_1v62 vdd=1.98 | extracted aucro_core, other cells schematic | met on the schematic | CI 0bca5d8 |
| startup_frequency | 0.6059 % | at most 1 % | ss_n40C_1v62 | extracted aucro_core, other cells schematic | met on the schematic | CI 0bca5d8 |

Both planted faults of the whole IP ran in CI 0bca5d8: pmos_diode_width was caught by duty, and buffer_wrong_node stays a listed miss, because the ph1 that it puts out of order leaves osc with no figure.

The phase-noise figure is an impulse-sensitivity estimate from charge injection and .noise at the switching point, not a periodic-noise analysis. It gave -96.3, -103.7 and -96.0 dBc/Hz at tt, ss and ff (ring terms -98.8, -117.2 and -103.1, shared terms -99.9, -103.9 and -97.0), with each starving gate line weighted by its own pushing gain. A 0.1% iref modulation at 1 MHz outside CI found the shared path 1.13 times stronger than the bench models it (docs/design.md, Phase noise). The spacing sigma over the 240 spacings of the 30 samples is 0.295 degrees.

The drawn core, 234 um square, passes DRC (KLayout and Magic) and LVS (netgen) in signoff/aucro_core.toml, and its eight extracted node capacitances agree within 0.011% (docs/layout.md). Coarse code 31 reaches only 316.5 MHz at ss_n40C_1v62 on it, against 365 MHz on the schematic, because the switches set the current there and the drawn wiring adds to every node, so range_high is missed there.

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
| `make venv` | build/venv, the Python environment of the benches, with pytest and the aucro package |
| `make netlists`, `make layout`, `make test` | cell netlists, build/gds/aucro_core.gds, pytest |
| `make model` | build/model/aucro.osdi, the Verilog-A relaxation model compiled by OpenVAF, which the model bench runs |
| `make model-bench` | the model bench at tt_27C_1v80: K and D from the block benches, the model against the transistors at coarse 0, 15 and 31 |
| `make sweep` | the model over all 512 trim codes at the three corners, with the transistors at coarse 0, 15 and 31 beside it, in build/signoff/sweep (outside CI) |
| `make headroom` | Vds minus Vdsat of every current source, cascode and mirror device at ss_n40C_1v62, coarse 31, fine 0 and 15, with the ring nodes at mid-supply, on the schematic |
| `make extraction` | Magic's extraction of the drawn core (`signoff extract`), and build/pex/aucro_core.spice with its parallel fingers merged by `tools/merge_fingers.py`, which the whole-IP benches simulate |
| `make node-caps` | the eight extracted ring-node capacitances of the drawn core and their spread |
| `make crossing` | the stacks that drive n1 at its crossings, at every corner |
| `make static`, `make park` | the static latched pattern with run high, and the ring with iref open |
| `make core-signoff` | `signoff run` of the drawn core alone |
| `make sensitivity` | 10 mV threshold steps in stage 0 and in the buffer of ph0 (outside CI) |
| `make mismatch200` | the osc bench over 200 mismatch samples (outside CI) |
| `make buffer` | one buffer between two mirrored ramps at every corner and both supply crossings, and its 10 mV threshold steps at tt_27C_1v80 (outside CI) |
| `make buffer-mismatch` | the buffer bench over 30 mismatch samples at tt_27C_1v80, with the sigma of its edge delay from `tools/sample_sigma.py` (outside CI) |
| `make swing` | the lowest and highest level that every ring node reaches in each cycle, at coarse 0, 15 and 31 at ff_85C_1v98 (outside CI) |
| `make modulation` | 0.1% of iref at 1 MHz against the pushing gain (outside CI) |
| `make png` | the pictures of the drawn core in docs/ |
| `make svg` | the pictures of the core and bias schematics in docs/, from xschem's SVG export |

The benches import the aucro package, and signoff starts each of them as `python3 benches/NAME.py` with the PATH it was given. `make venv` installs the package into build/venv as an editable install, so edits to aucro/ take effect without a reinstall, and every target that runs pytest or signoff builds that environment first and runs in it. To run `signoff sim` or a tool by hand, do the same:

```
make venv
export PATH="$PWD/build/venv/bin:$PATH"
```

`tools/passive_crossing.py` reruns a bench with the resistors and capacitors of the other process extreme, `tools/sensitivity_table.py` turns a sensitivity run into the table of the design notes, and `tools/sample_sigma.py` gives the mean and sigma of any figure over the samples of a mismatch run.

## Sign-off

The project needs `signoff`, the sign-off command that judges the benches against the rows of the specification. signoff/aucro.toml holds every row of the whole IP and includes signoff/aucro.limits.toml, and signoff/aucro_core.toml holds the drawn core with DRC, LVS and its core_spacing row and includes signoff/aucro_core.limits.toml. Both limits files are locked copies that the project does not edit. The last line of a run is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Layout of the repository

| Path | Content |
| --- | --- |
| xschem/ | leaf schematics and symbols, written by xschem/generate.py from the device tables in xschem/cells |
| spice/aucro.spice | hand-written top level with the eight buffers and the wire loads outside the drawn core |
| model/aucro.va, model/aucro_model.spice | Verilog-A relaxation model with the ports of `aucro`, and the top level that the model bench puts in its place |
| layout/aucro_core.tcl | Magic script of the drawn core |
| benches/ | ngspice decks and their scripts, one bench each |
| aucro/ | Python package of measurements (phases, start-up, phase-noise estimate, buffer edges, node swing, netlist edits) and, in aucro/bench, the bench harness with the trim search and the pushing gains |
| pyproject.toml | the aucro package for pip |
| tests/ | pytest on synthetic waveforms, tests/cases and tests/faults |
| tools/ | results table, sensitivity table, passive crossing runs, node capacitances, layout and schematic pictures |
| signoff/ | sign-off configurations, locked limits, pending list |
| docs/ | design notes, design review, drawn core, design failures, pictures of the layout and of the core and bias schematics |

The schematics are generated files: `xschem/generate.py` writes each `.sch` and `.sym` from its table in `xschem/cells`, and both are committed. Netlists, the GDS, waveforms and run folders go to `build/` and are never committed.
