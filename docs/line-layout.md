# The compact line tile (issue 15)

The 32-tap starved delay line is drawn as one row of identical tiles (`retap/layout/tile.py`). A tile is a stage and what precedes it: the *string block* of the interpolator resistors (vertical passes [P3 A2 A B]: R3 of the segment ending at the node comes up P3 and down A2 into A, so the tap net carries a single resistor head, on A, centred on the gap between the bands), the *bank* of the starting segment's four sub-tap buffers, and the stage. The stage's two starved inverters are mirrored about one shared supply contact, each with its switch and starver abutted in one diffusion, and their gate contacts lie in the gap. The tap net is one met2 run along the gap from the driving stage's output over the block's head and the bank to the next stage's input, so its load is the gates it drives and little more. The old layout (`retap/layout/linefold.py`) folded the line into four snaking rows with a met1 column and a via to a met2 track for every device terminal.

![One tile of the 32-tap line](img/line-tile.png)

*One tile, x 24.62 to 36.82 um, y -9.07 to 6.05 um (12.20 x 15.12 um, plus 0.3 um around; pitch 12.2 um), rendered by KLayout with the kit's sky130A.lyp. Left to right: a stage, the string block (resistor poly), the bank of four buffers, and the start of the next stage.*

## Wiring capacitance per node

Everything Magic extracts on the net: every capacitor on it summed, coupling to any other net included (each coupling counted on both its nets), the gate and junction capacitance of the devices not included (`line_postlayout.node_caps`). fF over 37 tap nets (input, dummies, t0-t31, output) and 36 stage inner nodes (`S5_mid`, ...).

| nodes | layout | min (fF) | median (fF) | max (fF) | nets read |
|---|---|---|---|---|---|
| tap nets | old (folded rows) | 4.98 (inp) | 16.34 | 22.46 (t16) | 37 of 37 |
| tap nets | new (tile) | 0.68 (inp) | 2.73 | 2.73 (t5) | 37 of 37 |
| stage inner nodes | old (folded rows) | 4.61 (D36_mid) | 5.31 | 6.44 (S17_mid) | 36 of 36 |
| stage inner nodes | new (tile) | 0.98 (D1_mid) | 0.99 | 0.99 (D36_mid) | 36 of 36 |

How the old numbers were read: `fold_line` labels only the line's pins (inp, out among these nets), so its extraction names the other nets itself. The same layout was drawn again with the nets labelled (`fold_groups(..., probes=...)`: a plain met2 label on the net's own column and track, 68 nets; t8, t17, t26, passed from one row to the next and with no met2 track in their first row, got a met3 label on their riser), checked shape for shape against `fold_line`'s drawing (labels are the only difference) and extracted alone with `retap.signoff.magic.pex` (35486 R, 16341 C).

## Tap delay at vctrl = vdd

ps a tap: from the crossing at t0 to the one at the output, over 32; one rising and one falling edge through the whole line (`line_postlayout.run_taps`, 'full' deck). Extracted: the Magic R+C netlist of the signed-off tile line, reduced for simulation (`line_postlayout.sim_netlist`).

| corner | schematic rise / fall (ps) | extracted rise / fall (ps) | extracted / schematic rise / fall |
|---|---|---|---|
| tt_nom_27C | 99.6 / 85.2 | 167.9 / 140.4 | 1.69 / 1.65 |
| ss_low_125C | 146.4 / 126.8 | 242.3 / 205.7 | 1.66 / 1.62 |
| ff_high_-40C | 69.6 / 59.1 | 118.3 / 97.9 | 1.70 / 1.66 |

The loop needs 195.3 ps a tap (the 6.25 ns reference period over 32 taps) at some vctrl up to vdd; the extracted line is slower than that even at vctrl = vdd at: ss_low_125C rise, ss_low_125C fall.

The ratio is not the wiring alone: the extracted transistors carry their drawn drain and source areas and perimeters (ad/as/pd/ps on 570 of 570), the schematic's cards give none (the models' defaults apply), so the two netlists also differ in junction capacitance.

## Area and current

| | old (folded rows) | new (tile) |
|---|---|---|
| area of the 32-tap line (um2, drawn box) | 7797 | 6685 (0.86x) |

Supply current of the tile line (mA, mean over the third reference period, vctrl = vdd):

| corner | schematic | extracted |
|---|---|---|
| tt_nom_27C | 0.390 | 0.529 |
| ss_low_125C | 0.344 | 0.477 |
| ff_high_-40C | 0.461 | 0.605 |

## Conditions

- Models: the SKY130 combined library (`libs.tech/combined/sky130.lib.spice`), process section per corner as the kit sets it; corners tt_nom_27C (vdd 1.8 V), ss_low_125C (vdd 1.62 V), ff_high_-40C (vdd 1.98 V) (process_supply_temperature); ngspice, one thread a deck.
- All delays and currents at vctrl = vdd, the fastest setting of the line, with the line alone (not in the locked loop): they say whether the drawn line can be as fast as the loop needs, not where the loop locks.
- Sign-off of the tile line: DRC 0 errors (Magic), 0 (KLayout), LVS match; Magic extraction 29102 R, 11308 C.
- One extraction, Magic's typical style (`ngspice()`), at every corner: the kit pairs ss with `ngspice(hrhc)` and ff with `ngspice(lrlc)` (retap/kits), so the gate shows the ss and ff figures as not at their paired extraction corner, and no figure here is the locked loop's: the gate shows them qualified and never counts them for a row.
- Held in CI (tests/test_line_tile.py, tests/test_line_tile_delay.py): the per-node budgets (tap net <= 3 fF, inner node <= 1 fF) and each net's total against Magic's `.ext`; the rising-edge tap delay at the three corners (in the gate) and their order; at tt the bench's tap times, both edges' tap delays and the current against an independent deck (a plain transient of the same netlist read with spicelib); the extremes' independent deck is long form; the area against the GDS read back.
- Generated 2026-12-17 from sources 6c9c080d1af03289 (`retap.benches.postlayout.sources_key`).

## Regenerate

```
taskset -c 6,7 .venv/bin/python -m retap.benches.line_report   # all steps, several minutes
.venv/bin/python -m retap.benches.line_report --page-only      # this page from docs/line-layout.json
```

Step times of the last full run (s): draw tile line 0, render tile 1, draw old line 7, extract old line 12, sign off new line 63, tap delay runs 284.
