# Drawn core

The ring core `aucro_core` (loop stages, latches, starving and switch devices, their mirror references, the park devices and the PMOS gate-line filter) is drawn by `layout/aucro_core.tcl`, a Magic script of about seven hundred and fifty lines. Only the filter's capacitors and resistor come from the PDK's Magic generators. `make layout` runs it and writes `build/gds/aucro_core.gds`. The core is 245.0 um square (60,035 um2). Apart from the filter it has four-fold rotational symmetry: quadrant q holds stages 2q and 2q+1 with their latch halves and park devices, and the script draws quadrant 0 and rotates the same procedure by 90, 180 and 270 degrees for the others.

![Drawn core](aucro_core.png)

## Floorplan

The centre of the core is a square hole, 18 um on a side, that carries the ring nodes on the node bus. Each quadrant sits against one edge of the hole and is split into two slots of 9 um along it. Slot A holds stage 2q and slot B stage 2q+1, and everything of B is the same thing of A shifted by exactly one slot width.

Every stage has its switches at the rails and its starving devices at the nodes, so most of the large devices touch a ring node. The devices of a quadrant therefore sit in one column of bands under the slots, one band per device class, and the three ring nodes of a stage (home n[k], out n[k+1] and the latch input n[k+4]) are nets of those bands like any other. Their pins are metal3 straps that start at the hole edge, where the bus stubs land on them, and run down to the lowest band that needs them. The bands, from the hole outwards:

| Band | Devices | Nodes on it |
|---|---|---|
| 1 | park pull-ups MPP | home |
| 2 | latch switches MPL | latch input (gate) |
| 3 | latch starving MPLC | home |
| 4 | loop starving MPS, two islands of 4 fingers per stage | out |
| 5 | loop switches MPI, 4 fingers per stage | home (gate) |
| 6 | a quarter of the PMOS diode MPDC | |
| 7 | loop switches MNI | home (gate) |
| 8 | loop starving MNS, with a quarter of the coarse diode MNDC beside it | out |
| 9 | fine latch starving MNLF, with a quarter of the fine diode MNDF beside it | home |
| 10 | latch starving MNLC, two fingers per stage, with a quarter of the coarse mirror MNMC beside it | home |
| 11 | latch switches MNL | latch input (gate) |
| 12 | park pull-downs MNP | home |
| 13 | run switches MNW, two islands per stage | |
| 14 | run switches MPW, two islands per stage | |

N taps and p taps between the groups keep every device within 15 um of a tap. Every strip net of a band runs on its own metal2 track over the band, every gate net on its own track above it, and metal3 straps join the bands to each other and to the supply rings. Eight metal4 rings (vss, vdd, icoarse, ifine, vpc, vpd, run, runb) run round the outside.

The filter is drawn once, in the empty corner left of quadrant 0's bands: the 30 by 30 um MIM capacitor of the vpc line, the 6 by 6 um hold-off capacitor, the twenty 110 um segments of res_high_po as one serpentine of eighty 27.5 um legs (LVS merges series segments), and the bypass, its charge dummies and the hold-off inverters in a few small bands. Its ring nets leave it upwards and run left to the rings on metal3, the leftmost lowest, so that no wire crosses another net.

The device sizes and the stack of one stage are given once at the top of the script, as lists of islands with their nets and gates. Every stage is drawn from them by the same procedures.

## Matching

The starving devices of the two stages of a quadrant are interdigitated in each band, A B A B, with the fingers of each stage split into two islands 18 um apart, and every band ends in a dummy finger tied to its rail. The switches of the two stages sit side by side with a dummy island of the same fingers between them. The second stage's islands sit one slot width to the right of the first stage's, like its straps, so each net of slot B is a copy of the same net of slot A shifted by one slot width. A stage track is drawn symmetric about the middle of its own stage's straps, so that the other stage's straps cross it equally often on both sides. The mirror references are split into four quarters, one per quadrant, beside the bands they mirror into.

The two stages still sit in slightly different surroundings, so the script adds a dummy length of track to the lighter net of each pair (`stage_trim`, tuned on the present table). The even nodes came out 1.9% lighter than the odd ones, and the trim of the first stage's home track makes that up as well. After the trim:

| Net | Stage A (fF) | Stage B (fF) |
|---|---|---|
| loopn | 11.961 | 11.977 |
| loopp | 28.414 | 28.380 |
| head | 43.606 | 43.607 |
| foot | 23.403 | 23.384 |
| latchn | 13.979 | 13.959 |
| latchp | 10.170 | 10.184 |

The trim must be retuned whenever a band changes. The figures come from `signoff extract` and a sum over the capacitors of each net.

## Node bus

Rotation maps even nodes only onto even nodes, so even and odd nodes are made alike by the wiring itself. Every node n[k] runs the same way round the hole, half of its perimeter, on the node bus along the hole edge:

1. It leaves its home slot k on signal track 1 (the outermost).
2. Over slot k-1 it runs on track 2, where the stage k-1 output joins it.
3. Over slot k-2 it runs on track 4, and over slot k-3 on track 3.
4. It drops into the latch input of slot k-4, the opposite slot.

The track changes are metal3 bridges at the same places in every slot. With the order 1, 2, 4, 3 every node spends one slot on each track, and the two corners that a node turns lie on tracks 1 and 4 for an even node and on tracks 2 and 3 for an odd one. Because the track offsets grow linearly, both pairs shorten the path by the same amount, so every node has the same length, the same layers, the same vias and the same crossings on the bus. Each signal track runs between two grounded shields (five shields, tied together by a metal1 spoke under the bus in every slot, to the slot supply strap and to a substrate tap in the centre), so a node couples to the shields and hardly to its neighbours. The tracks are minimum-width metal2 on a 0.5 um pitch.

![Node bus and the top bands of quadrant 0](aucro_core_bus.png)

The extracted wiring capacitance (ground and coupling together) of the eight nodes:

| Node | n0 | n1 | n2 | n3 | n4 | n5 | n6 | n7 |
|---|---|---|---|---|---|---|---|---|
| C (fF) | 104.779 | 104.731 | 104.779 | 104.731 | 104.779 | 104.731 | 104.779 | 104.731 |

The spread is 0.05% of the mean against the 0.5% that the design asks for. `python3 tools/node_caps.py` prints this table from `build/extracted/aucro_core.spice` and exits non-zero when the spread is over 0.5%. Note that most of the 105 fF is the wiring from the hole down through the bands to the starving devices and switches that each node reaches, not the bus.

## Checks

`signoff run signoff/aucro_core.toml` checks the drawn core on its own: DRC in KLayout and Magic, LVS with netgen, and the core row (core.spacing_err_deg at most 2 degrees) on the extracted netlist. The core bench (`benches/core.sp`) instantiates the core alone, feeds icoarse and ifine from host current sources with 10 Meg and 100 fF at the currents of the code nearest 300 MHz at each corner, loads every node with its two buffers into flip-flop clock pins, starts from the park snapshot and measures the spacing where each buffer's input pair crosses. The planted layout fault `stub_layer` draws the bus stubs on metal2, which shorts every node to the shields and to the tracks that it crosses, and LVS catches it.

`make png` redraws the pictures in docs with KLayout, and `make core-signoff` builds the layout and runs the core configuration.

## Results

`signoff run signoff/aucro_core.toml` on commit 12d7561 ends SIGNOFF OPEN, and the core.spacing_err_deg column below is from that run. DRC (KLayout and Magic) finds no error, LVS matches and the layout fault is caught by LVS. The item core_spacing stays open because the buffers in the core bench are not drawn, so signoff holds the row on the item core_spacing/schematic, which simulates the extracted core with schematic buffers:

| Corner | Coarse code | icoarse (uA) | ifine (uA) | f (MHz) | core.spacing_err_deg |
|---|---|---|---|---|---|
| tt_27C_1v80 | 20 | 180.90 | 16.384 | 301.9 | 0.020 |
| ss_n40C_1v62 | 31 | 227.25 | 15.953 | 282.0 | 0.045 |
| ff_85C_1v98 | 13 | 148.81 | 16.676 | 301.8 | 0.034 |

The codes are those of the osc bench on the whole oscillator with the extracted core, and the currents are the mean DAC output currents of that circuit at those codes (10 to 20 ns, fine code 8). With the core given its layout in signoff/aucro.toml and the estimated ring-node loads taken out of spice/aucro.spice, osc on the whole oscillator gives:

| Corner | Coarse code | f_mhz | spacing_err_deg | duty_err_pct | idd_ma |
|---|---|---|---|---|---|
| tt_27C_1v80 | 20 | 301.81 | 0.012 | 0.244 | 2.249 |
| ss_n40C_1v62 | 31 | 282.06 | 0.060 | 0.753 | 2.051 |
| ff_85C_1v98 | 13 | 302.34 | 0.050 | 0.184 | 2.477 |

The tuning bench on the same configuration gives 169.2 MHz at coarse code 0 and 355.7 MHz at code 31 at tt_27C_1v80 (fine code 8); the other corners were not run. These runs were made in a working copy with the present core table but the bias, trim DACs and buffers of the first cut, so they show the effect of the wiring and not the figures of the present IP. At ss_n40C_1v62 the ring reaches only 282 MHz at coarse code 31, below the 294 MHz of the function row. With the two stages of a quadrant side by side instead of interdigitated, the nodes carried 84 fF and the same run found 298.7 MHz at code 27, so the interdigitation costs about 21 fF per node and 6% of frequency at that corner.
