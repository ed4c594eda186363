# Drawn core

The ring core `aucro_core` (loop stages, latches, starving and switch devices, their mirror references, the park devices and the PMOS gate-line filter) is drawn by `layout/aucro_core.tcl`, a Magic script of about nine hundred lines. Only the filter's capacitors and resistor come from the PDK's Magic generators. `make layout` runs it and writes `build/gds/aucro_core.gds`. The core is 234.0 um square (54,756 um2). Apart from the filter it has four-fold rotational symmetry: quadrant q holds stages 2q and 2q+1 with their latch halves and park devices, and the script draws quadrant 0 and rotates the same procedure by 90, 180 and 270 degrees for the others.

![Drawn core](aucro_core.png)

## Floorplan

The centre of the core is a square hole, 18 um on a side, that carries the ring nodes on the node bus. Each quadrant sits against one edge of the hole and is split into two slots of 9 um along it. Slot A holds stage 2q and slot B stage 2q+1, and everything of B is the same thing of A shifted by exactly one slot width.

Every stage has its switches at the rails and its starving devices at the nodes, so most of the large devices touch a ring node. The devices of a quadrant therefore sit in one column of bands under the slots, one band per device class, and the three ring nodes of a stage (home n[k], out n[k+1] and the latch input n[k+4]) are nets of those bands like any other. The bands start 8.5 um below the hole edge, which is just enough for the top bands of the next quadrant to clear this quadrant's right end with the well spacing. From the hole outwards:

| Band | Devices | Nodes on it |
|---|---|---|
| 1 | latch switches MPL | latch input (gate) |
| 2 | park pull-ups MPP | home |
| 3 | latch starving MPLC, two islands of 2 fingers per stage | home |
| 4 | loop starving MPS, two islands of 4 fingers per stage, with a quarter of the PMOS diode MPDC beside it | out |
| 5 | loop switches MPI, 4 fingers per stage | home (gate) |
| 6 | latch switches MNL | latch input (gate) |
| 7 | loop starving MNS, two islands of 2 fingers per stage, with a quarter of the coarse diode MNDC beside it | out |
| 8 | loop switches MNI | home (gate) |
| 9 | fine latch starving MNLF, two islands of 2 fingers per stage, with a quarter of the fine diode MNDF beside it | home |
| 10 | latch starving MNLC, two islands of 2 fingers per stage, with a quarter of the coarse mirror MNMC beside it | home |
| 11 | park pull-downs MNP | home |
| 12 | run switches MNW, two islands per stage | |
| 13 | run switches MPW, two islands per stage | |

The order puts the bands that only the out and latch-input nodes need (MNL, MNS) at the top of the NMOS half, so those nodes stop early, and the references sit beside the bands they mirror into instead of in the column. N taps and p taps between the groups keep every device within 15 um of a tap, and the tap above band 4 reaches left to MPDC. Eight metal4 rings (vss, vdd, icoarse, ifine, vpc, vpd, run, runb) run round the outside, 117 um out from the centre, just below the band column, so the innermost ring crosses the column's last n tap. Each ring net reaches the bands of a quadrant through its own metal3 column strap left of the bands. The column sets the size of the core. The filter takes one corner and the other three are empty, so the core can only shrink with a shorter column.

Every strip net of a band runs on its own metal2 track over the band, every gate net on its own track above it. The strip tracks are at least 0.7 um apart in the quadrants and spread out to 1.2 um over a wide diffusion. The home node takes the outermost strip track of its band, away from the supply track in the middle.

## Node wiring

The ring nodes set the frequency, so they get a layer of their own. The bus stubs land on the node pins at the hole edge, and from there each node runs down on metal4 to the lowest band it needs, with a via stack onto each of its tracks. In a slot the three runs are home, latch input and out, 1.5 um left, 1.5 um right and 4.5 um right of the stage centre, so the runs of a quadrant form one row at a 3 um pitch. Just below the hole the out pin crosses the other two on metal4 and home and latch input jog on metal3, so no node wire crosses another on its own layer. Note that the out run of slot A and the home run of slot B are the same node. That is the only order of the three runs for which every pair of neighbouring runs couples nodes at the same distance in both slots.

The other nets of a slot have metal3 straps in pairs in the gaps between the node runs, each 1.15 um from the nearer run. Nets that never share a band share a strap line (latchp, loopp, loopn and parkn), so a slot needs only six. The supply straps of both slots run up to the hole edge, and the first slot's ties the outer bus shield there.

The node devices are laid out for the node too. Each starving device has its drain in the middle of its island, between two source strips, and a node drain strip is contacted in li over the diffusion, with metal1 only where its via meets the track. The drain resistance costs nothing at a starving device, and the neighbouring sources then face thin li instead of a metal1 wall.

![Node bus and the node wires leaving it in quadrant 0](aucro_core_bus.png)

## Matching

The starving devices of the two stages of a quadrant are interdigitated in each band, A B A B, with the fingers of each stage split into two islands 11 to 13 um apart, symmetric about the stage centre, and every band ends in a dummy finger tied to its rail. Because each island has source strips at both ends, the closely spaced islands of the two stages face each other with internal nets only. The switches of the two stages sit side by side with a dummy island of the same fingers between them. A stage track is drawn symmetric about its stage's centre, so that the other stage's wires cross it equally often on both sides. The mirror references are split into four quarters, one per quadrant, beside the bands they mirror into. A quarter of the coarse diode MNDC is two fingers of 1.625/3 with the drain in the middle and a dummy of the same length at each end, beside the rows of the loop NMOS band.

The two stages still sit in slightly different surroundings, so the script adds a dummy length of track to the lighter net of each pair (`stage_trim`, tuned on the present table). The odd nodes come out lighter, because the same node faces itself between slot A's out run and slot B's home run, and `node_trim` lengthens the home track of stage B in its last band, where only supply tracks run beside it. After the trim:

| Net | Stage A (fF) | Stage B (fF) |
|---|---|---|
| loopn | 10.482 | 10.507 |
| loopp | 21.758 | 21.750 |
| head | 41.556 | 41.574 |
| foot | 22.053 | 22.035 |
| latchn | 16.139 | 16.160 |
| latchp | 9.085 | 9.081 |

The trims must be retuned whenever a band or a strap changes. The figures come from the extracted netlist of the signoff run on commit 921de08, summed over the capacitors of each net. The table gives quadrant 0, and the other quadrants agree with it within 0.001 fF.

## Node bus

Rotation maps even nodes only onto even nodes, so even and odd nodes are made alike by the wiring itself. Every node n[k] runs the same way round the hole, half of its perimeter, on the node bus along the hole edge:

1. It leaves its home slot k on signal track 1 (the outermost).
2. Over slot k-1 it runs on track 2, where the stage k-1 output joins it.
3. Over slot k-2 it runs on track 4, and over slot k-3 on track 3.
4. It drops into the latch input of slot k-4, the opposite slot.

The track changes are metal3 bridges at the same places in every slot. With the order 1, 2, 4, 3 every node spends one slot on each track, and the two corners that a node turns lie on tracks 1 and 4 for an even node and on tracks 2 and 3 for an odd one. Because the track offsets grow linearly, both pairs shorten the path by the same amount, so every node has the same length, the same layers, the same vias and the same crossings on the bus. Each signal track runs between two grounded shields (five shields, tied together by a metal1 spoke under the bus in every slot, to the slot supply strap and to a substrate tap in the centre), so a node couples to the shields and hardly to its neighbours. The tracks are minimum-width metal2 on a 0.5 um pitch.

## Node capacitance

The extracted wiring capacitance (ground and coupling together) of the eight nodes, from the signoff run on commit 921de08:

| Node | n0 | n1 | n2 | n3 | n4 | n5 | n6 | n7 |
|---|---|---|---|---|---|---|---|---|
| C (fF) | 54.083 | 54.089 | 54.083 | 54.089 | 54.083 | 54.089 | 54.083 | 54.089 |

The spread is 0.011% of the mean (54.086 fF) against the 0.5% that the design asks for. `make node-caps` extracts the core with `signoff extract` and prints this table with `tools/node_caps.py`, which exits non-zero when the spread is over 0.5%. The node-to-node couplings by distance, for pairs that start on an even and on an odd node:

| Pair | n[k], n[k+1] | n[k], n[k+2] | n[k], n[k+3] | n[k], n[k+4] |
|---|---|---|---|---|
| k even (fF) | 1.021 | 0.123 | 1.567 | 2.847 |
| k odd (fF) | 1.070 | 0.107 | 1.578 | 2.853 |

The distance-4 pairs couple most, through the home and latch-input runs 3 um apart. Of the 54 fF, about 22 fF go to the supplies and the bus shields, 14 fF to the source nets of the node's own starving devices, mostly through their drain and source strips, 8 fF to the other nodes and 3 to 5 fF to the gate lines.

## Gate-line filter

Only the PMOS gate line (vpc) is filtered. The NMOS starving gates (MNS, MNLC) sit on icoarse itself, like the coarse references. The filter is drawn once, outside the quadrants, in the empty corner left of quadrant 0's bands: the 30 by 30 um MIM capacitor of the vpc line, the 6 by 6 um hold-off capacitor, the twenty 110 um segments of res_high_po as one serpentine of eighty 27.5 um legs (LVS merges series segments), and the bypass, its charge dummies and the hold-off inverters in a few small bands. Its ring nets leave it upwards and run left to the rings on metal3, the leftmost lowest, so that no wire crosses another net. The lower edge of the resistor is 4.45 um above the innermost ring.

## Checks

`signoff run signoff/aucro_core.toml` checks the drawn core on its own: DRC in KLayout and Magic, LVS with netgen, and the core row (core.spacing_err_deg at most 2 degrees) on the extracted netlist. The core bench (`benches/core.sp`) instantiates the core alone, feeds icoarse and ifine from host current sources with 10 Meg and 100 fF at fixed currents for each corner, loads every node with its two buffers into flip-flop clock pins, starts from the park snapshot and measures the spacing where each buffer's input pair crosses. The planted layout fault `stub_layer` draws the bus stubs on metal2, which shorts every node to the shields and to the tracks that it crosses, and LVS catches it. Its report names the node ports first, because their labels sit on the metal3 of the home stubs, which is then missing.

`make png` redraws the pictures in docs with KLayout, and `make core-signoff` builds the layout and runs the core configuration.

## Results

`signoff run signoff/aucro_core.toml` in CI e4b1842 (`.ci/run` on a clean clone of commit e4b1842) ends SIGNOFF OPEN. DRC (KLayout and Magic) finds no error, LVS matches 140 devices and 14 ports, and the layout fault is caught by LVS. The item core_spacing stays open because the buffers in the core bench are not drawn, so signoff judges the row on the item core_spacing/schematic, which simulates the extracted core with schematic buffers. The frequency is the core bench's own figure at the bench's fixed currents:

| Corner | icoarse (uA) | ifine (uA) | f (MHz) | core.spacing_err_deg |
|---|---|---|---|---|
| tt_27C_1v80 | 151.64 | 27.355 | 303.1 | 0.071 |
| ss_n40C_1v62 | 197.73 | 26.154 | 295.8 | 0.049 |
| ff_85C_1v98 | 127.92 | 28.158 | 304.6 | 0.044 |

The bench currents are the mean DAC output currents of the whole oscillator with this extracted core at coarse codes 16, 26 and 11 and fine code 8. In the same CI run the whole oscillator simulates this extraction in every row of signoff/aucro.toml. It finds 300 MHz at codes 16, 27 and 11 (303.3, 300.1 and 304.5 MHz) with spacing errors of 0.068, 0.073 and 0.042 degrees at tt, ss and ff, so no even and odd alternation reaches 0.1 degree, and code 31 gives 316.5 MHz at ss_n40C_1v62 (docs/design.md, Frequency plan).

The remaining spacing error alternates between even and odd spacings (about plus and minus 0.07 degree at tt_27C_1v80, against 0.02 degree on the old floorplan). The node totals and the node-to-node couplings agree closely, so we expect it to come from the couplings between nodes and stage nets, which differ between even and odd nodes by up to 0.75 fF. The largest difference is in the narrow MNLF and MNLC bands, where the track of stage B's home node lies below the diffusion, so its drain strip keeps a metal1 run beside the latchn sources: each odd node couples 3.96 fF to its own latchn, an even one 3.21 fF. A layout that keeps both home tracks over the diffusion has not been tried.
