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

which writes `xschem/<cell>.sch` and `xschem/<cell>.sym` with `xschem/generate.py` and then netlists each schematic with xschem into `build/netlists/<cell>.spice`. The schematic places the kit device symbols from `$PDK_ROOT/sky130A/libs.tech/xschem/sky130_fd_pr` as described in the next section. The netlist is a single `.subckt <cell>` with its ports in `PINS` order and without `.lib`, `.include` or `.end`, so several cells can be included in one deck next to the kit models. After xschem has run, `xschem/check_netlist.py` compares the netlist with the table. Note that xschem's own ERC findings (an undriven node, for example) also stop the build.

## Drawing

A table may also define `GROUPS`, the placement of its devices on the sheet. Every device must be in exactly one group. A group is a dict with a `title`, which is printed above it, and `columns`, a list of device names from top to bottom, where `None` leaves a row empty. Groups with the same `row` (0 by default) are placed side by side, and `why` can be `False` or a number of columns to print the reasons only in the first columns of a group, as in the repeated loop stages of the core. A table without `GROUPS` gets a single group whose columns are stacked from devices that share a drain or source net.

The devices of a column are wired drain to source where the two nets match, and every group is drawn between its own vdd wire at the top and its vss wire at the bottom. The other nets inside a group are joined by wires that run in a track beside each column and, from column to column, in a band above the vss wire. A net label (`lab_pin`) is placed only where a net leaves its group, that is on a port or on a net that another group also uses. Internal nets carry their table name as a wire label (`lab_wire`), so the netlist keeps the names of the table. A MOS body on vdd or vss is written as the `body` attribute of the kit's three-terminal symbol, and its netlist line is the same as with the four-terminal symbol. The generator stops when two nets would touch on the sheet.

For example, a loop stage of the core is one column of six devices from the run switch MPW0 at vdd to the run switch MNW0 at vss. The column carries the labels n0, n1, runb, run, vpc and icoarse, and its internal nodes head0, loopp0, loopn0 and foot0 are plain wires.

`make svg` writes `docs/aucro_core_schematic.svg` and `docs/aucro_bias_schematic.svg` with xschem's SVG export (`tools/schematic_svg.py`), which needs no display. The pictures are generated and committed, and `make svg` must be rerun after a table or the generator changes.

## Files

The generated `.sch` and `.sym` files are committed, and they say which table they came from. Edit the table and regenerate instead of editing them. The generator can also be run by hand, on cell names or on table files in any folder:

```
python3 xschem/generate.py aucro_dac5
python3 xschem/generate.py --out /tmp/cells tests/cases/schematic_inverter.py
```

`xschem/xschemrc` sources the kit's xschemrc and adds this folder to the library path, so a schematic can be opened with `xschem --rcfile xschem/xschemrc xschem/<cell>.sch`.
