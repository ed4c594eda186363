# aucro measurement package

The `aucro` package turns ngspice transients of the eight-phase ring oscillator into figures. A testbench writes the buffer outputs `v(ph0)` to `v(ph7)` with `wrdata` (with `set wr_singlescale`, `set wr_vecnames` and `option numdgt=7`), and the package reads that file, finds the threshold crossings at vdd/2 by linear interpolation and measures whole periods of ph0. Benches can import the functions or call the two commands below.

## Eight-phase figures

```
python -m aucro.measure run.txt --vdd 1.8 --start-ns 10 --current 'i(vdd)'
```

Every whole ph0 period after `--start-ns` is measured, or only the last `--cycles` of them. Each figure is printed as one `name = number` line.

| figure | unit | meaning |
| --- | --- | --- |
| `f_mhz` | MHz | mean ph0 frequency over the measured periods |
| `spacing_err_deg` | deg | largest deviation of the eight mean spacings from 45 deg |
| `spacing_sigma_deg` | deg | population standard deviation of the eight mean spacings |
| `duty_err_pct` | % | largest deviation of the eight duty cycles from 50 % |
| `idd_ma` | mA | time-weighted mean supply current, only with `--current` |
| `cycles` | | number of measured periods |
| `spacing0_deg` .. `spacing7_deg` | deg | rise of ph[k] minus rise of ph[k-1], in degrees of the local period |
| `duty0_pct` .. `duty7_pct` | % | high time of ph[k] over its period |

Note that `spacing0_deg` runs from ph7 to the next rise of ph0, so a late ph[k] raises spacing k and lowers spacing k+1 by the same amount.

ngspice gives the current of a voltage source that delivers power as negative, so `idd_ma` is the mean of the vector times -1 by default. Use `--current-sign 1` for an ammeter source placed the other way. The vector name must match the header of the file exactly.

## Checks

No figure is printed unless every check passes. Otherwise the command prints one error line to stderr and exits with status 1. The checks are:

- the file is complete, every row has one number per header name, every value is finite and time rises on every row,
- every output goes below 10 % and above 90 % of vdd over the measured periods,
- ph0 has at least three whole periods and does not stop rising before the end of the run,
- every output rises exactly once per ph0 period and falls once per period of its own, in the order ph0, ph1, ..., ph7,
- every spacing of every period lies within 45 +/- 22.5 deg,
- `idd_ma` comes out positive.

`output_frequency_mhz` gives the mean frequency of one output over its whole periods after a start time, without the order and spacing checks. The trim search uses it on ph0, and the final run of a bench judges all eight outputs.

## Start-up settle time

```
python -m aucro.settle startup.txt --vdd 1.8
```

We take en to rise at t = 0 (`--enable-ns` moves it). `settle_ns` runs from there to the first ph0 rise after which every period to the end of the run is in order with every spacing within 45 +/- 2 deg (`--tolerance-deg`). At least five settled periods must close the run (`--min-cycles`), else the command fails.

## Trim search

`aucro.search.search_code(measure, target, lowest, highest, first, second, max_runs)` finds the trim code whose frequency is nearest a target. It runs a secant on frequency against code, rounds and keeps each new code between the nearest measured codes on either side of the target and never measures a code twice. For example, with f = 10 MHz per code and a target of 178 MHz, starting from codes 0 and 63, it measures 18 and then 17 and returns 18.

## Phase-noise estimate

`aucro.noise` holds an impulse-sensitivity estimate, not a periodic-noise analysis. `phase_shift` compares matched rising edges of a perturbed run and its reference and gives dphi in rad, positive when the perturbed edges come early. The terms are

| term | formula |
| --- | --- |
| ring | L = 10 log10(8 S_i mean((dphi/dq)^2) / (2 (2 pi fm)^2)) |
| shared current | L = 10 log10((f0/fm)^2 (d ln f / d ln I)^2 (S_I / I^2) / 2) |
| total | L = 10 log10(10^(L_ring/10) + 10^(L_shared/10)) |

with S_i the noise current of one starved stage and S_I that of the shared bias, both in A^2/Hz, and fm the offset (1 MHz). `pushing_gain` takes the gain from two runs at I(1 - e) and I(1 + e).

## Buffer and ring-node figures

`aucro.buffer.measure_buffer` measures one buffer driven by two mirrored ramps (the buffer bench). Every output edge is timed from the crossing of the two ideal sources: `delay_ps` for the rising edge and `fall_delay_ps` for the falling one. It also gives the duty error, the 10 to 90% rise and fall at the pin, the mean supply current over whole periods and the input capacitance from the charge that one rising input takes through its source resistance. The output must rise exactly once between a rising and the next falling crossing of the sources, so an output that follows the wrong input fails.

`aucro.swing.node_swing` splits every ring node into its own cycles (rising mid-rail crossing to the next) and gives `low_v`, the highest minimum, and `high_v`, the lowest maximum, of any node in any cycle. A ring that falls into a small-swing mode shows as a `low_v` well above ground or a `high_v` well below the supply.

`aucro.printed.parse_values` reads `name = number` lines such as ngspice `print` output, and fails on a missing name or a garbled number.

## Bench harness

`aucro.bench` is the part of the package that runs ngspice, and no measurement module imports it. A bench script hands its body to `main`, which reads signoff's variables (`SIGNOFF_HEADER`, `SIGNOFF_NETLIST`, `SIGNOFF_DIR`, `SIGNOFF_VDD`) into an `Environment`, calls the body and prints the figures it returns as `name = number` lines. On any failure it prints one error line instead and exits with status 1. `compose` writes a deck from a template in benches/ with the header, the cell netlist and spice/aucro.spice included and its `* bench parameters` line set, `run` runs a deck in ngspice batch mode and fails on any error in its log, and `simulate` does both. `trim_values` turns a coarse and a fine code into the deck parameters `c0` to `c4` and `f0` to `f3`.

The top level and the bench folder are found from the folder the bench starts in, which signoff makes the project's root (or the root of a fault's patched copy), and not from where the package is installed.

Two procedures that several benches share run simulations of their own, so they sit in the harness too. `aucro.bench.trim.search_coarse` finds the coarse code nearest 300 MHz at fine code 8 with `search_code`, and `aucro.bench.pushing` measures the pushing gain of each gate line for the phase-noise and modulation benches. `aucro.measure.phases` measures ph0 to ph7 in the wrdata file of a bench run.
