# The compact line tile (issues 15 and 16)

The 32-tap starved delay line is drawn as one row of identical tiles (`retap/layout/tile.py`). A tile is a stage and what precedes it: the *string block* of the interpolator resistors (vertical passes [P3 A2 A B]: R3 of the segment ending at the node comes up P3 and down A2 into A, so the tap net carries a single resistor head, on A, centred on the gap between the bands), the *bank* of the starting segment's four sub-tap buffers, and the stage. The stage's two starved inverters are mirrored about one shared supply contact, each with its switch and starver abutted in one diffusion, and their gate contacts lie in the gap. The tap net is one met2 run along the gap from the driving stage's output over the block's head and the bank to the next stage's input, so its load is the gates it drives and little more. The old layout (`retap/layout/linefold.py`) folded the line into four snaking rows with a met1 column and a via to a met2 track for every device terminal.

![One tile of the 32-tap line](img/line-tile.png)

*One tile, x 23.87 to 35.77 um, y -11.585 to 8.14 um (11.90 x 19.73 um, plus 0.3 um around; pitch 11.9 um), rendered by KLayout with the kit's sky130A.lyp. Left to right: a stage, the string block (resistor poly), the bank of four buffers, and the start of the next stage.*

## Wiring capacitance per node

Everything Magic extracts on the net: every capacitor on it summed, coupling to any other net included (each coupling counted on both its nets), the gate and junction capacitance of the devices not included (`line_postlayout.node_caps`). fF over 37 tap nets (input, dummies, t0-t31, output) and 36 stage inner nodes (`S5_mid`, ...).

| nodes | layout | min (fF) | median (fF) | max (fF) | nets read |
|---|---|---|---|---|---|
| tap nets | old (folded rows) | 6.14 (inp) | 18.70 | 24.79 (t16) | 37 of 37 |
| tap nets | new (tile) | 0.75 (inp) | 3.16 | 3.16 (t12) | 37 of 37 |
| stage inner nodes | old (folded rows) | 6.61 (D36_mid) | 7.14 | 8.57 (S2_mid) | 36 of 36 |
| stage inner nodes | new (tile) | 1.34 (D1_mid) | 1.35 | 1.35 (D36_mid) | 36 of 36 |

How the old numbers were read: `fold_line` labels only the line's pins (inp, out among these nets), so its extraction names the other nets itself. The same layout was drawn again with the nets labelled (`fold_groups(..., probes=...)`: a plain met2 label on the net's own column and track, 68 nets; t8, t17, t26, passed from one row to the next and with no met2 track in their first row, got a met3 label on their riser), checked shape for shape against `fold_line`'s drawing (labels are the only difference) and extracted alone with `retap.signoff.magic.pex` (40567 R, 20122 C).

## Tap delay at vctrl = vdd

ps a tap: from the crossing at t0 to the one at the output, over 32; one rising and one falling edge through the whole line (`line_postlayout.run_taps`, 'full' deck). Extracted: the Magic R+C netlist of the signed-off tile line, reduced for simulation (`line_postlayout.sim_netlist`).

| corner | schematic rise / fall (ps) | extracted rise / fall (ps) | extracted / schematic rise / fall |
|---|---|---|---|
| tt_nom_27C | 69.1 / 64.1 | 109.4 / 100.9 | 1.58 / 1.57 |
| ss_low_125C | 97.6 / 91.5 | 168.0 / 155.9 | 1.72 / 1.70 |
| ff_high_-40C | 49.3 / 45.4 | 73.6 / 67.6 | 1.49 / 1.49 |

The loop needs 195.3 ps a tap (the 6.25 ns reference period over 32 taps) at some vctrl up to vdd; the extracted line is faster than that at every corner and edge here.

The ratio is not the wiring alone: the extracted transistors carry their drawn drain and source areas and perimeters (ad/as/pd/ps on 570 of 570), the schematic's cards give none (the models' defaults apply), so the two netlists also differ in junction capacitance.

## The sized line after extraction (issue 16)

Stage sizes (um, W/L): switches n 2.0/0.15, p 4.0/0.15; starvers n 6.5/0.15, p 9.0/0.15; bias n 1.6/0.15, p 0.8/0.15 (retap/cells/starved.py says how they were found: the 8-tap line drawn, extracted and simulated per candidate). met3 straps over the supply rails, joined to them every 5 um (retap/layout/tile.py: with the one-tap-wide rails alone the far stages ran 6 % slow).

Per corner and library: the 32-tap line, extracted at its paired R/C corner, one rising and one falling edge through it at fractions of vdd on vctrl (`line_postlayout.coverage`). Covered: at 10 % no faster and at 90 % no slower than 195.3 ps a tap, so >= 10 % of the control range is left at each end. Crossing: the fraction of vdd where the edge's tap delay is 195.3 ps (on 1/delay between the points run); headroom: its distance to the nearer end. Lock (default library): the secant on the rising edge (the one the detector compares) until the tap delay is 195.31 +- 0.15 ps; the bin width is the mean spacing of the 128 sub-tap edges measured in that deck (min .. max beside it), the current the mean over the third period of a deck at that point.

| corner | library | extraction | points: fraction of vdd: rise / fall (ps a tap) | crossing rise / fall | headroom | tap at lock (ps) | bin width (ps) | current at lock (mA) |
|---|---|---|---|---|---|---|---|---|
| tt_nom_27C | combined | ngspice() | 0.1: dead / dead; 0.4684: 195.4 / 217.8; 0.9: 110.0 / 101.6 | 0.469 / 0.512 | 0.469 | 195.43 | 48.852 (37.6 .. 55.8) | 0.654 |
| tt_nom_27C_ngspice | ngspice | ngspice() | 0.1: dead / dead; 0.4684: 210.7 / 237.1; 0.9: 110.0 / 100.1 | 0.505 / 0.536 | 0.464 | - | - | - |
| ss_low_125C | combined | ngspice(hrhc) | 0.1: dead / dead; 0.579: 195.8 / 193.7; 0.580245: 195.3 / 192.9; 0.584181: 193.8 / 190.7; 0.9: 169.3 / 157.6 | 0.580 / 0.575 | 0.420 | 195.29 | 48.839 (22.1 .. 65.0) | 0.637 |
| ss_low_125C_ngspice | ngspice | ngspice(hrhc) | 0.1: dead / dead; 0.580245: 238.1 / 231.8; 0.9: 203.3 / 182.3; 1: 201.6 / 180.1 | - / 0.800 | -0.032 (short) | - | - | - |
| ff_high_-40C | combined | ngspice(lrlc) | 0.1: dead / dead; 0.25585: dead / dead; 0.333775: dead / dead; 0.372737: dead / dead; 0.392219: 311.1 / dead; 0.411428: 195.4 / 197.2; 0.4117: 194.3 / 196.1; 0.9: 73.8 / 67.8 | 0.411 / 0.413 | 0.411 | 195.40 | 48.839 (30.3 .. 73.3) | 0.726 |
| ff_high_-40C_ngspice | ngspice | ngspice(lrlc) | 0.1: dead / dead; 0.411428: 164.8 / 186.1; 0.9: 62.1 / 58.2 | 0.363 / 0.397 | 0.363 | - | - | - |

Short of 10 % headroom: ss_low_125C_ngspice (ngspice: headroom -0.032). It stays on the unmet list with this figure (retap/spec/known_gaps.csv).

Tap DNL with the kit's mismatch models on the extracted line (tt_nom_27C, vctrl at the lock point 0.4684 of vdd, seeds 1-8, both edges): worst tap 30 (fall edge), 0.0355 tap rms (limit 0.3).

Area of the sized 32-tap line: 8469 um2 (423.7 x 19.7 um).

## Area and current

| | old (folded rows) | new (tile) |
|---|---|---|
| area of the 32-tap line (um2, drawn box) | 9075 | 8469 (0.93x) |

Supply current of the tile line (mA, mean over the third reference period, vctrl = vdd):

| corner | schematic | extracted |
|---|---|---|
| tt_nom_27C | 0.553 | 0.712 |
| ss_low_125C | 0.481 | 0.661 |
| ff_high_-40C | 0.641 | 0.789 |

## Conditions

- Models: the SKY130 combined library (`libs.tech/combined/sky130.lib.spice`), process section per corner as the kit sets it; corners tt_nom_27C (vdd 1.8 V), ss_low_125C (vdd 1.62 V), ff_high_-40C (vdd 1.98 V) (process_supply_temperature); ngspice, one thread a deck.
- All delays and currents at vctrl = vdd, the fastest setting of the line, with the line alone (not in the locked loop): they say whether the drawn line can be as fast as the loop needs, not where the loop locks.
- Sign-off of the tile line: DRC 0 errors (Magic), 0 (KLayout), LVS match; Magic extraction 29690 R, 11425 C.
- One extraction per R/C corner, as the kit pairs them (retap/kits): tt with Magic's `ngspice()` style, ss with `ngspice(hrhc)`, ff with `ngspice(lrlc)`; each corner runs on its own (`line_postlayout.extracted_path`).
- Held in CI (tests/test_line_tile.py, tests/test_line_coverage.py): the per-node budgets (tap net <= 3.5 fF, inner node <= 1.5 fF) and each net's total against Magic's `.ext`; coverage and headroom at the three corners with both libraries, the lock point's tap delay and bin width (in the gate), the corners' order, the two libraries against each other, the tap DNL over 8 seeds and the halved starver; at tt the lock deck's tap and sub-tap edges against an independent deck (a plain transient of the same netlist read with spicelib). Long form: every corner of the 45 with both libraries, 40 seeds.
- Generated 2026-12-17 from sources 9459260b25ad0453 (`retap.benches.postlayout.sources_key`).

## Regenerate

```
taskset -c 6,7 .venv/bin/python -m retap.benches.line_report   # all steps, several minutes
.venv/bin/python -m retap.benches.line_report --page-only      # this page from docs/line-layout.json
```

Step times of the last full run (s): draw tile line 0, render tile 1, draw old line 3, extract old line 20, sign off new line 46, tap delay runs 70, coverage runs 392, tap DNL (8 seeds) 158.
