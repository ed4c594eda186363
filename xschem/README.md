# Leaf cell schematics

Every leaf cell is described by a device table, `xschem/cells/<cell>.py`, and its schematic and symbol are generated from that table. The table is a Python module that defines `NAME` (equal to the file name), `PINS` as a list of `(net, direction)` pairs in port order, and `DEVICES` as a list of dicts. It may use loops to build regular structures. Files in `cells/` whose name starts with an underscore are helpers, not cells.

| model | terminals | sizes (um) | optional |
| --- | --- | --- | --- |
| `nfet_01v8`, `pfet_01v8` | `d g s b` | `W L nf mult` | none |
| `res_high_po_0p35`, `res_high_po_0p69`, `res_high_po_1p41`, `res_xhigh_po_0p35` | `p m b` | `L mult` | `mult` (1) |
| `cap_mim_m3_1` | `c0 c1` | `W L mult` | `mult` (1) |

Every device also has a `name` (starting with M, R or C to match its kind), a `model` and a `why`, the short reason for its size, which is printed beside the device in the schematic. Net names are lower-case identifiers (`vdd`, `tap_3`). The generator stops with an error on an unknown model or field, a missing field, a repeated device name (compared without case, as SPICE does), a malformed net name, a pin that reaches no device, an internal net with a single terminal, or a MOS below L = 0.15 um or W/nf = 0.42 um.

To build the netlists, run

```
make netlists
```

which writes `xschem/<cell>.sch` and `xschem/<cell>.sym` with `xschem/generate.py` and then netlists each schematic with xschem into `build/netlists/<cell>.spice`. The schematic places the kit device symbols from `$PDK_ROOT/sky130A/libs.tech/xschem/sky130_fd_pr` and connects them through net labels. The netlist is a single `.subckt <cell>` with its ports in `PINS` order and without `.lib`, `.include` or `.end`, so several cells can be included in one deck next to the kit models. After xschem has run, `xschem/check_netlist.py` compares the netlist with the table. Note that xschem's own ERC findings (an undriven node, for example) also stop the build.

The generated `.sch` and `.sym` files are committed, and they say which table they came from. Edit the table and regenerate instead of editing them. The generator can also be run by hand, on cell names or on table files in any folder:

```
python3 xschem/generate.py aucro_dac5
python3 xschem/generate.py --out /tmp/cells tests/cases/schematic_inverter.py
```

`xschem/xschemrc` sources the kit's xschemrc and adds this folder to the library path, so a schematic can be opened with `xschem --rcfile xschem/xschemrc xschem/<cell>.sch`.
