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

## The sized line after extraction (issues 16 and 27)

Stage sizes (um, W/L): switches n 2.0/0.15, p 4.0/0.15; starvers n 6.5/0.15, p 9.0/0.15; bias n 1.6/0.15, p 0.8/0.15 (retap/cells/starved.py says how they were found: the 8-tap line drawn, extracted and simulated per candidate). met3 straps over the supply rails, joined to them every 5 um (retap/layout/tile.py: with the one-tap-wide rails alone the far stages ran 6 % slow).

Per corner and library: the 32-tap line, extracted at its paired R/C corner, one rising and one falling edge through it at fractions of vdd on vctrl (`line_postlayout.coverage`). Working range: the vctrl over which every tap sees both edges (within the schematic bench's probe window, half a period and 0.8 ns a stage), its low end bracketed by three decks of three levels from a level seen dead (`linebench.working_low`: the end lies between 'dead' and the range's first figure), its top vdd where the line works there. Covered: at 10 % of that range no faster and at 90 % no slower than 195.3 ps a tap (one deck at the two). Crossing: the fraction of vdd where the edge's tap delay is 195.3 ps (on 1/delay between the points run); headroom: its distance to the nearer end of the working range over the range (`linebench.working_headroom`), the smaller edge's. Lock (default library, open loop: the locked loop's mean tap adds its static phase error): the secant on the rising edge until the tap delay is 195.31 +- 0.15 ps; the bin width is the mean spacing of the 128 sub-tap edges of the rising line edge in that deck, beside it the spacings' min .. max on each line edge; the current the mean over the third period of a deck at that point.

| corner | library | extraction | working range (of vdd; dead at) | 10 % / 90 % of it: rise / fall (ps a tap) | crossing rise / fall | headroom | tap at lock (ps) | bin width (ps; spacing min .. max rise, fall) | current at lock (mA) |
|---|---|---|---|---|---|---|---|---|---|
| tt_nom_27C | combined | ngspice() | 0.4172 .. 1.000 (0.4098) | 0.475: 181.4 / 201.4; 0.942: 109.7 / 101.2 | 0.468 / 0.489 | 0.088 (short) | 195.43 | 48.852 (37.6 .. 55.7; 43.3 .. 63.3) | 0.654 |
| tt_nom_27C_ngspice | ngspice | ngspice() | 0.4172 .. 1.000 (0.4098) | 0.475: 193.7 / 218.0; 0.942: 109.7 / 99.7 | 0.475 / 0.517 | 0.099 (short) | - | - | - |
| ss_low_125C | combined | ngspice(hrhc) | 0.4714 .. 1.000 (0.4624) | 0.524: 236.4 / dead; 0.947: 168.6 / 156.7 | 0.580 / 0.577 | 0.200 | 195.29 | 48.839 (22.2 .. 65.1; 32.9 .. 58.8) | 0.637 |
| ss_low_125C_ngspice | ngspice | ngspice(hrhc) | 0.4714 .. 1.000 (0.4624) | 0.524: 295.3 / dead; 0.947: 202.4 / 181.2 | - / 0.800 | -0.032 (short) | - | - | - |
| ff_high_-40C | combined | ngspice(lrlc) | 0.3793 .. 1.000 (0.3729) | 0.441: 121.3 / 126.6; 0.938: 73.7 / 67.7 | 0.411 / 0.412 | 0.052 (short) | 195.41 | 48.841 (30.3 .. 73.3; 37.3 .. 57.0) | 0.726 |
| ff_high_-40C_ngspice | ngspice | ngspice(lrlc) | 0.3793 .. 1.000 (0.3729) | 0.441: 105.1 / 120.1; 0.938: 62.1 / 58.1 | 0.403 / 0.409 | 0.038 (short) | - | - | - |

Points run (fraction of vdd: rise / fall ps a tap; 'dead': the edge missed a tap in the deck's window, 1.8 periods for the coverage decks, the probe's for the range's): tt_nom_27C: 0.1: dead / dead, 0.1171: dead / dead, 0.2342: dead / dead, 0.3513: dead / dead, 0.380575: dead / dead, 0.40985: 575.3 / dead, 0.417169: 477.9 / 514.7, 0.424488: 403.4 / 435.3, 0.431806: 345.6 / 375.3, 0.439125: 300.3 / 328.7, 0.4684: 195.4 / 217.8, 0.475452: 181.4 / 201.4, 0.9: 110.0 / 101.6, 0.941717: 109.7 / 101.2, 1: 109.4 / 100.9. tt_nom_27C_ngspice: 0.1: dead / dead, 0.1171: dead / dead, 0.2342: dead / dead, 0.3513: dead / dead, 0.380575: dead / dead, 0.40985: 670.7 / dead, 0.417169: 551.3 / 590.5, 0.424488: 460.8 / 494.7, 0.431806: 391.1 / 422.7, 0.439125: 336.9 / 367.5, 0.4684: 210.7 / 237.0, 0.475452: 193.7 / 218.0, 0.9: 110.0 / 100.1, 0.941717: 109.7 / 99.7, 1: 109.4 / 99.3. ss_low_125C: 0.1: dead / dead, 0.145061: dead / dead, 0.290123: dead / dead, 0.435184: 706.9 / dead, 0.44425: 595.2 / dead, 0.453316: 507.5 / dead, 0.462383: 437.7 / dead, 0.471449: 383.7 / 458.3, 0.507714: 263.0 / 298.3, 0.524304: 236.4 / dead, 0.54398: 216.2 / 226.0, 0.580245: 195.3 / 192.9, 0.9: 169.3 / 157.6, 0.947145: 168.6 / 156.7, 1: 168.0 / 155.9. ss_low_125C_ngspice: 0.1: dead / dead, 0.145061: dead / dead, 0.290123: dead / dead, 0.435184: dead / dead, 0.44425: 805.6 / dead, 0.453316: 680.5 / dead, 0.462383: 582.7 / dead, 0.471449: 506.6 / 569.5, 0.507714: 332.9 / 372.0, 0.524304: 295.3 / dead, 0.54398: 267.2 / 277.8, 0.580245: 238.1 / 231.8, 0.9: 203.3 / 182.3, 0.947145: 202.4 / 181.2, 1: 201.6 / 180.1. ff_high_-40C: 0.1: dead / dead, 0.102857: dead / dead, 0.205714: dead / dead, 0.308571: dead / dead, 0.334285: dead / dead, 0.36: dead / dead, 0.366428: 721.6 / 697.6, 0.372857: 569.2 / dead, 0.379285: 458.7 / 487.2, 0.385714: 375.5 / 390.2, 0.411428: 195.4 / 197.2, 0.441356: 121.3 / 126.6, 0.9: 73.8 / 67.8, 0.937929: 73.7 / 67.7, 1: 73.6 / 67.5. ff_high_-40C_ngspice: 0.1: dead / dead, 0.102857: dead / dead, 0.205714: dead / dead, 0.308571: dead / dead, 0.334285: dead / dead, 0.36: 751.9 / dead, 0.366428: 583.8 / dead, 0.372857: 463.7 / dead, 0.379285: 374.7 / 433.8, 0.385714: 308.0 / 349.3, 0.411428: 164.8 / 186.1, 0.441356: 105.1 / 120.1, 0.9: 62.2 / 58.2, 0.937929: 62.1 / 58.1, 1: 62.0 / 58.0.

Short of 10 % headroom on the working range: tt_nom_27C (combined: headroom 0.088), tt_nom_27C_ngspice (ngspice: headroom 0.099), ss_low_125C_ngspice (ngspice: headroom -0.032), ff_high_-40C (combined: headroom 0.052), ff_high_-40C_ngspice (ngspice: headroom 0.038). The row stays on the unmet list with these figures (retap/spec/known_gaps.csv).

The working range costs 4 decks a corner and library (310-692 s each, one deck after another, three corners side by side).

Tap DNL with the kit's mismatch models on the extracted line (tt_nom_27C, vctrl at the lock point 0.4684 of vdd, seeds 1-8, both edges; CI's short form): worst tap 30 (fall edge), 0.0355 tap rms (limit 0.3); netlist line32_tt_nom_27C, digest 0193f150018aabde (`line_postlayout.circuit_digest`).

Long form (retap/spec/long_runs/sky130_tap_dnl_rms.json): 40 seeds (1-40), worst tap 30 (fall edge), 0.0283 tap rms, on netlist line32_tt_nom_27C digest 0193f150018aabde (the one above); run 2026-12-17T17:55:04+00:00 by `RETAP_WORKERS=4 taskset -c 4-7 .venv/bin/pytest -q -s tests/test_line_coverage.py -m slow -k test_tap_dnl_on_the_extracted_line_40_seeds -p no:cacheprovider` at commit 54a56405609e1285f31bcecf8181f42180ae4d27+uncommitted.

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
- Held in CI (tests/test_line_tile.py, tests/test_line_coverage.py): the per-node budgets (tap net <= 3.5 fF, inner node <= 1.5 fF) and each net's total against Magic's `.ext`; the working range, coverage and headroom on it at the three corners with both libraries, the open-loop lock point's tap delay and bin width (in the gate as 'extracted, open loop': never counted), the corners' order, the two libraries against each other, the tap DNL over 8 seeds ('extracted, 8 seeds', with the netlist's digest) and the halved starver; at tt the lock deck's tap and sub-tap edges (both line edges) against an independent deck (a plain transient of the same netlist read with spicelib). Long form: every corner of the 45 with both libraries, 40 seeds (the committed record).
- Generated 2026-12-17 by `RETAP_WORKERS=4 taskset -c 4-7 .venv/bin/python -m retap.benches.line_report --tree-note 'uncommitted bench changes of issue 27'` at commit 97a80c90644255dafe8679dc275c8d98fbc88084 + uncommitted bench changes of issue 27, from sources 13fb6347b2b24508 (`retap.benches.postlayout.sources_key`).

## The control law (issue 28)

The line's bias turns vctrl into a current: a source-degenerated NMOS (MNV over the poly resistor RV) into a wide PMOS diode, a floor current beside it (RF), mirrored into the vbn and vbp diodes whose small widths give the starvers their gate drive (retap/cells/starved.py, law `vi`). Drawn by the tile as one strip left of the first stage (retap/layout/tile.py: `bias`).

![tap delay against vctrl](img/line-control-law.png)

Run: `taskset -c 4-6 .venv/bin/python -m retap.benches.control_law --tree-note 'issue 28 work tree (uncommitted)'` at commit 33e64a3607d7c2cf569f7b69473e6e9a93cddc3f+uncommitted (issue 28 work tree (uncommitted)), 2026-12-18; extracted line (Magic, each capacitance once, each corner at its paired R/C extraction), the kit's `combined` library.

| corner | working range (of vdd) | delay at 10 % / 90 % of it, rise (ps) | lock (of vdd) | headroom | Kvcdl at lock (ns/V, rise / fall) | rise / fall tap at lock (ps) | line current at lock (mA) |
|---|---|---|---|---|---|---|---|
| tt_nom_27C | 0.000 .. 1.000 | 322.8 / 118.5 | 0.364 | 0.364 | 14.98 / 15.31 | 195.3 / 203.9 | 0.641 |
| ss_low_125C | 0.000 .. 1.000 | - / 176.6 | 0.542 | 0.459 | 2.56 / 2.92 | 195.2 / 187.4 | 0.627 |
| ff_high_-40C | 0.000 .. 1.000 | 286.7 / 79.4 | 0.293 | 0.268 | 29.26 / 28.39 | 195.3 / 189.9 | 0.712 |

Kvcdl spread over the corners: 11.44x (steepest ff_high_-40C, flattest ss_low_125C; the target is <= 2x).

### The loop budget from these figures

retap.loop.budget.loop_budget: Jpp <= 2 ps at the steepest corner fixes Icp/C <= 2734 A/F; the least fine current 40 nA gives C = 14.64 pF (9 x 28.52 um cap_mim_m3_1, 7321 um2), Icp = 40.0 nA; the start-up ramp from vdd to the lock point in half the 20 us needs N = 52 (acquisition 2081 nA).

| corner | Kvcdl (ns/V) | Jpp (ps) | ramp span (V) | ramp (us) | current (mA) |
|---|---|---|---|---|---|
| tt_nom_27C | 14.98 | 1.02 | 1.145 | 8.05 | 0.726 |
| ss_low_125C | 2.56 | 0.17 | 0.743 | 5.22 | 0.712 |
| ff_high_-40C | 29.26 | 2.00 | 1.400 | 9.84 | 0.797 |

Rows counted: tracking_jitter_pp met, lock_time met, current met, core_area not met (area 24666 um2: the drawn core's line and logic rows 24666 um2 plus the filter beyond the logic rows; current: the line at lock, the pump's acquisition current and the control blocks' 0.083 mA, schematic).

Behavioural loop on each corner's extracted curve (rising edge) with that C, Icp and acquisition current, from start-up at vdd (a model: these are not sign-off figures):

| corner | locked | lock time (us) | Jpp (ps) |
|---|---|---|---|
| tt_nom_27C | True | 8.12 | 0.28 |
| ss_low_125C | True | 5.21 | 0.05 |
| ff_high_-40C | True | 10.03 | 0.51 |

## Regenerate

```
taskset -c 6,7 .venv/bin/python -m retap.benches.line_report   # all steps, several minutes
.venv/bin/python -m retap.benches.line_report --page-only      # this page from docs/line-layout.json
```

Step times of the last full run (s): draw tile line 0, render tile 0, draw old line 3, extract old line 21, sign off new line 66, tap delay runs 81, coverage runs 1359, tap DNL (8 seeds) 145.
