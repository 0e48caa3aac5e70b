# The compact line tile and the line's control law (issues 15, 16 and 28)

What this page holds, and from which run. (1) The tile's structure, a picture of one tile and the wiring capacitance per node of the old folded line and of the tile line: `RETAP_WORKERS=4 taskset -c 4-7 .venv/bin/python -m retap.benches.line_report --tree-note 'uncommitted bench changes of issue 27'` at commit 97a80c90644255dafe8679dc275c8d98fbc88084 + uncommitted bench changes of issue 27, 2026-12-17, on the line as that tree drew it (its control law: `direct`). (2) The line with the `vi` control law (issue 28): its coverage, lock point, Kvcdl and current after extraction, the loop budget from them and the behavioural loop on its curves: `taskset -c 4-6 .venv/bin/python -m retap.benches.control_law --tree-note 'issue 28 work tree (uncommitted)'` at commit 33e64a3607d7c2cf569f7b69473e6e9a93cddc3f + issue 28 work tree (uncommitted), 2026-12-18 (section "The control law (issue 28)"); the line's coverage, tap delay and current are that section's only.

The 32-tap starved delay line is drawn as one row of identical tiles (`retap/layout/tile.py`). A tile is a stage and what precedes it: the *string block* of the interpolator resistors (vertical passes [P3 A2 A B]: R3 of the segment ending at the node comes up P3 and down A2 into A, so the tap net carries a single resistor head, on A, centred on the gap between the bands), the *bank* of the starting segment's four sub-tap buffers, and the stage. The stage's two starved inverters are mirrored about one shared supply contact, each with its switch and starver abutted in one diffusion, and their gate contacts lie in the gap. The tap net is one met2 run along the gap from the driving stage's output over the block's head and the bank to the next stage's input, so its load is the gates it drives and little more. The old layout (`retap/layout/linefold.py`) folded the line into four snaking rows with a met1 column and a via to a met2 track for every device terminal.

![One tile of the 32-tap line](img/line-tile.png)

*One tile, x 23.87 to 35.77 um, y -11.585 to 8.14 um (11.90 x 19.73 um, plus 0.3 um around; pitch 11.9 um), rendered by KLayout with the kit's sky130A.lyp in the run of (1). Left to right: a stage, the string block (resistor poly), the bank of four buffers, and the start of the next stage.*

## Wiring capacitance per node

From the run of (1). Everything Magic extracts on the net: every capacitor on it summed, coupling to any other net included (each coupling counted on both its nets), the gate and junction capacitance of the devices not included (`line_postlayout.node_caps`). fF over 37 tap nets (input, dummies, t0-t31, output) and 36 stage inner nodes (`S5_mid`, ...).

| nodes | layout | min (fF) | median (fF) | max (fF) | nets read |
|---|---|---|---|---|---|
| tap nets | old (folded rows) | 6.14 (inp) | 18.70 | 24.79 (t16) | 37 of 37 |
| tap nets | new (tile) | 0.75 (inp) | 3.16 | 3.16 (t12) | 37 of 37 |
| stage inner nodes | old (folded rows) | 6.61 (D36_mid) | 7.14 | 8.57 (S2_mid) | 36 of 36 |
| stage inner nodes | new (tile) | 1.34 (D1_mid) | 1.35 | 1.35 (D36_mid) | 36 of 36 |

How the old numbers were read: `fold_line` labels only the line's pins (inp, out among these nets), so its extraction names the other nets itself. The same layout was drawn again with the nets labelled (`fold_groups(..., probes=...)`: a plain met2 label on the net's own column and track, 68 nets; t8, t17, t26, passed from one row to the next and with no met2 track in their first row, got a met3 label on their riser), checked shape for shape against `fold_line`'s drawing (labels are the only difference) and extracted alone with `retap.signoff.magic.pex` (40567 R, 20122 C).

## Conditions

- Sign-off of the tile line in the run of (1): DRC 0 errors (Magic), 0 (KLayout), LVS match; Magic extraction 29690 R, 11425 C.
- Held in CI (tests/test_line_tile.py, tests/test_line_coverage.py): the per-node budgets (tap net <= 3.5 fF, inner node <= 1.5 fF) and each net's total against Magic's `.ext`; the working range, coverage and headroom on it at the three corners with the combined library and at ss with libs.tech/ngspice (its tt and ff are the long form), the open-loop lock point's tap delay and bin width (in the gate as 'extracted, open loop': never counted), the corners' order, the two libraries against each other at ss, the tap DNL over 8 seeds ('extracted, 8 seeds', with the netlist's digest) and the halved starver; at tt the lock deck's tap and sub-tap edges (both line edges) against an independent deck (a plain transient of the same netlist read with spicelib). Long form: every corner of the 45 with both libraries, 40 seeds (the committed record).
- (1) generated 2026-12-17 by `RETAP_WORKERS=4 taskset -c 4-7 .venv/bin/python -m retap.benches.line_report --tree-note 'uncommitted bench changes of issue 27'` at commit 97a80c90644255dafe8679dc275c8d98fbc88084 + uncommitted bench changes of issue 27, from sources 13fb6347b2b24508 (`retap.util.sources_key`).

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
taskset -c 6,7 .venv/bin/python -m retap.benches.line_report   # (1): all its steps
.venv/bin/python -m retap.benches.line_report --page-only      # this page from docs/line-layout.json
taskset -c 0-5 .venv/bin/python -m retap.benches.control_law    # (2): docs/line-control-law.json, this page
```

Step times of the run of (1) (s): draw tile line 0, render tile 0, draw old line 3, extract old line 21, sign off new line 66.
