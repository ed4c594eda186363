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

The figures below come from the schematic (every block as transistors with estimated wire loads), from the CI run `signoff run signoff/aucro.toml` named in the last column. Rows marked "extracted core" are judged on the schematic until the core is drawn.

RESULTS_TABLE

Rows that are not met stand in `signoff/pending` with their figure and reason, and CI prints that list.

## Commands

On a fresh machine with the kit, ngspice, xschem and `signoff` installed:

```
.ci/run          # the whole check: Python environment, netlists, pytest, signoff run
make             # the osc bench at tt_27C_1v80: code, frequency, spacings, duty, current
```

`.ci/run` calls `make check`, which is the test command of the project. Other targets are `make netlists`, `make test` (pytest), `make headroom` (Vds minus Vdsat of every current source, cascode and mirror device at ss_n40C_1v62, coarse 31, fine 0) and `make park` (iref open).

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
