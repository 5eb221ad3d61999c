# Comparator core layout

The comparator core `cmp` (StrongARM sense amplifier, signed trim array, set-reset latch and FIRE) is one flat Magic cell drawn by `layout/cmp.tcl`. Every transistor is placed by the PDK's own Magic device procedure for its model, and every wire is painted by the script as a rectangle. The script holds the rows of devices, the trunk slot of each net and the tracks of each channel as tables, and the small procedures in `layout/draw.tcl` paint what the tables say. You build the cell with `make layout`, which writes build/layout/cmp.mag and build/layout/cmp.gds.

![Drawn comparator core](cmp_layout.png)

The plot shows the drawn layout written by `make layout`, and it is made by `make layout-plot` (`layout/plot.py` with KLayout's Python module).

## Floorplan

Devices stand in horizontal rows, with the gate contact below each device and the source and drain contacts above. The cell is mirror-symmetric about the vertical axis at x = 0 wherever the circuit is. Rows are listed from the bottom.

| Row | Devices | Well |
|---|---|---|
| quad_a | input halves A (M2) and B (M3), two tail quarters (M1), one dummy at each end | substrate |
| quad_b | the same in the order B, tail, tail, A | substrate |
| cross_n | regenerative NMOS M4 and M5, one dummy at each end | substrate |
| cross_p | reset switches M10 and M8, regenerative PMOS M6 and M7, reset switches M9 and M11 | N-well |
| caps | P trim array (on OUTN) on the left, N trim array (on OUTP) on the right, one dummy at each end | substrate, thick oxide |
| logic_n | plate drivers of the P array, trim inverters, FIRE, latch, mirror of FIRE, trim inverters, plate drivers of the N array | substrate |
| logic_p | PMOS of the same gates in the same columns | N-well |

A P+ guard ring surrounds the five rows of the analog core and is tied to VSS at both supply trunks. The logic rows sit above the ring, with substrate and well taps at their ends and between blocks so that no diffusion is more than 15 µm from a tap.

## Wiring

Each row has a gate channel below it and a drain channel above it. A gate is brought down on metal1 and a source or drain up on metal2, each to a horizontal metal3 track of its net in that channel. A net that reaches more than one channel gets a vertical metal4 trunk, with a via3 on each of its tracks.

The wiring is written out in `layout/cmp.tcl` in two kinds of table. The trunk table gives each net its trunk slot, counted in steps of 0.8 µm from the axis at x = 0 (negative to the left). Each channel has a table of its tracks, listed outward from the row, with the nets that share each track. A track runs from the leftmost to the rightmost pin or trunk of its net in that channel, and a track shorter than 0.8 µm is stretched to 0.8 µm to meet the minimum metal3 area. The rows are stacked from the bottom with room for exactly the tracks listed, at 0.7 µm pitch. Nets that share a track must be at least 0.4 µm apart, measured on their stretched extents. A net listed in a channel where it has no pin is left out with a message.

VSS and VDD each run down two trunks just inside the guard ring (slots ±32 and ±30) and cross every channel as a full-width track. CLK runs down slots ±1, one on each side of the axis, and TAIL takes the axis itself.

## Matching

The input pair is a cross-coupled quad. Each input device is split into two halves of W = 2 µm, placed diagonally (A B in quad_a, B A in quad_b), and the tail is split into four quarters of W = 1 µm in the middle of the two rows. Dummies of the input size close both rows, and dummies of the regenerative size close cross_n. Every dummy has gate, source and drain on VSS, so LVS drops it.

The trim capacitors are drawn as unit fingers of W = 1.68 µm and L = 0.9 µm (CPH and CNH as one finger of 0.84 µm), so the binary weights are 1, 2, 4 and 8 fingers. The N array is the mirror image of the P array, with the largest capacitor outermost and a dummy finger at each end.

Nets of a mirror pair (XP and XN, OUTP and OUTN, INP and INN, the latch and FIRE nets, and the plate driver nets CPx, EPx, SPx against CNx, ENx, SNx) have mirrored trunk slots. In a channel where the two do not overlap they share one track. Otherwise they take two neighbouring tracks, and the inner track alternates between them from one channel to the next. XP and XN (slots ±2) have CLK on their inner side, alike for both, and the slots on their outer side are empty. XP and XN must cross once, in the drain channel of quad_b, which leaves 0.7 µm more metal2 on XN. OUTP and OUTN take separate tracks in the gate channels of cross_n, cross_p, logic_n and logic_p, and the trunk of OUTN is 1.4 µm longer because it takes the track farther from its row at both ends of its span. The script prints the wiring of the matched nets by layer.

| Net | metal1 (µm) | metal2 (µm) | metal3 (µm) | metal4 (µm) | Extracted wiring (fF) |
|---|---|---|---|---|---|
| XP | 0 | 4.52 | 8.20 | 24.00 | 8.50 |
| XN | 0 | 5.22 | 8.20 | 24.00 | 8.79 |
| OUTP | 22.42 | 5.74 | 53.70 | 46.46 | 29.57 |
| OUTN | 22.42 | 5.74 | 53.70 | 47.86 | 29.54 |

## Checks

You run the checks of the drawn core with `signoff extract signoff/cmp.toml cmp` (the match and the extracted netlist, in seconds) and `signoff run signoff/cmp.toml --only drc,lvs`. You can check that an edit of the script leaves the drawing unchanged with `$PYTHON_EXE layout/compare.py OLD.gds build/layout/cmp.gds`, which XORs every layer of the two files, compares their labels and exits non-zero on any difference.

The calibration switch `calsw` drives the core's inputs in the search but is not part of the drawn core, so signoff/cmp.toml lists cmp alone and the trim bench reads the schematic of `calsw` as a fixture (`--fixture build/xschem/calsw.spice`).

| Check | Result |
|---|---|
| DRC, KLayout deck and Magic full rules | no violation |
| LVS against build/xschem/cmp.spice | 133 devices and 13 ports match |
| Area (cmp.area_um2) | 6272 µm² |
| Wiring capacitance (cmp.wiring_fF) | 534 fF, capacitance only |

The trim search was run on the extracted core, with the schematic of `calsw`, by `signoff sim signoff/cmp.toml cmp_trim --corner C --samples 30 -j 1 --out build/signoff/cmp2_C`. Each range covers the 30 mismatch samples.

| Figure, extracted core | tt | ss_cold | ff_hot |
|---|---|---|---|
| Offset before trim | 0.39 to 19.45 mV (sigma 4.16 mV) | 0.55 to 18.98 mV (sigma 4.06 mV) | 0.08 to 19.45 mV (sigma 4.12 mV) |
| Offset after trim (offset_trimmed, at most 4 mV) | 0.04 to 3.48 mV | 0.04 to 2.07 mV | 0.04 to 3.56 mV |
| Trim step at vreg | 1.60 to 1.97 mV | 1.46 to 1.72 mV | 1.78 to 2.17 mV |
| Supply current | 1.29 to 1.67 µA | 1.06 to 1.25 µA | 2.43 to 5.53 µA |

The ss_cold column comes from `signoff sim signoff/cmp.toml cmp_trim --corner ss_cold --samples 30 -j 3 --out build/signoff/main_cmp_ss`, on the same core. The supply current at ff_hot is more than twice the 1.27 to 2.09 µA of the schematic, and the share of the wiring in it has not been measured.

The extracted netlist holds the fingers as separate devices (input halves, tail quarters and capacitor fingers), so each one gets its own mismatch draw in simulation. LVS merges them before it compares sizes.

## Planted fault

tests/faults/trim_array_on_outn.patch draws the gates of the N trim array on OUTN instead of OUTP, a slip of one net name in the row list. The track table of the caps gate channel still lists OUTP, which then has no pin there, so the script leaves that track out and draws the rest. The [[fault]] entry in signoff/cmp.toml rebuilds the cell with `make layout`, and item `lvs:cmp` must fail on it.
