# Hand analysis — first milestone

Every number below comes from the loop code; the command that prints it is given. Units: T is
the reference period, Kvcdl the gain of the whole 32-tap line (s/V), Icp the pump current of the
detector-driven loop, C the filter capacitor. Where the brief's figure stands, the table says
"Confirmed"; where a limit is made precise, `spec/table.csv` gives the reason. No limit is
loosened. After this milestone the table is fixed.

## 1. Reference, tap and bin
T = 1/160 MHz = 6.25 ns; tap = T/32 = 195.31 ps; bin = tap/4 = 48.83 ps. In lock the *mean*
tap delay is T/32 by construction; what departs from it is the static phase error spread over 32
taps, so the tap row is T/32 ± 10 ps/32. The band lies inside both 195.3125 ± 0.3125 ps (the
exact tap) and 195.3 ± 0.3125 ps (the brief's rounded figure): 195.0..195.61 ps; the bin row the
same /4, inside 48.828 ± 0.078 and 48.8 ± 0.078: 48.75..48.87 ps (both rounded inward to 0.01 ps;
an earlier 194.99 and 48.74..48.90 were a hair wider than this on one side and are restored).
The static phase error is signed, so its row holds |x| <= 10 ps.

## 2. Supply
1.8 V ± 10 % (1.62..1.98 V) on sky130 `nfet_01v8/pfet_01v8`; 1.2 V ± 10 % (1.08..1.32 V) on
`sg13_lv_nmos/pmos`. Both upper ends are the devices' rated maximum, so a run file asking more
is refused (`kits/*.py: vdd_max_v`). Confirmed; checked as *coverage*: a run's figures must
include both ends of the range.

## 3. The jitter / filter-area / lock-time triangle
The bang-bang dither is Jpp = 4·Kvcdl·Icp·T/C and the start-up ramp moves the delay at
Kvcdl·Icp/C. Eliminate Icp/C:

    t_ramp = ΔD / (Kvcdl·Icp/C) = 4·T·ΔD / Jpp

**The lock time of a single-pump loop depends on neither kit, cell, C nor Kvcdl — only on the
start-up span ΔD and the jitter it is allowed.** The line starts at its minimum delay, roughly
half a period at the fast corner for a line whose 195.3 ps point sits mid-range, so ΔD ≈ 3 ns.
Giving half of the 2 ps to the dither (the rest to thermal, supply and substrate noise, which
"Picosecond TDC Design", slide "Bang-Bang Tracking Jitter", says are likely to dominate):

    t_ramp = 4 × 6.25 ns × 3 ns / 1 ps = 75 µs   (37.5 µs even with the whole 2 ps)

Both exceed 20 µs. So the brief's jitter and lock-time limits cannot be met together by one pump
current: **the start-up runs on an acquisition pump of 8× Icp** (parallel copies of the unit
pump, so the ratio is matched) — through the forced ramp until 32 consecutive early decisions and
on under the detector until its first reversal, i.e. until the lock point is crossed — which
ramps in 9.4 µs, half the lock budget; the loop then runs on Icp alone.
This is "Picosecond TDC Design", slide "Tracking jitter", trade-offs: "a large Icp during
lock-acquisition, a small Icp after locking". Both limits are confirmed; the scheme is what
follows for the pump and the start-up.

With 8000 µm² of MiM for the filter (40 % of the area limit, see "Current ≤ 1.5 mA and core area
≤ 0.02 mm²" below):

| kit | Kvcdl (assumed range) | Icp that fits | C_filter | Jpp (dither) | t_ramp on Icp | Icp_acq (8×) | t_ramp |
|---|---|---|---|---|---|---|---|
| sky130 (2 fF/µm²) | 5 / 10 / 20 ns/V | 128 / 64 / 32 nA | 16.0 pF (9 × 29.82 µm) | 1.0 ps | 75 µs | 1.02 µA / 512 / 256 nA | 9.4 µs |
| sg13g2 (1.5 fF/µm²) | 5 / 10 / 20 ns/V | 96 / 48 / 24 nA | 12.0 pF (2 × 63.25 µm) | 1.0 ps | 75 µs | 768 / 384 / 192 nA | 9.4 µs |

`python -m retap filter --kit sky130 --kvcdl 10e-9 --filter-area-um2 8000 --delay-span 3e-9`
(and `--kit sg13g2`, Kvcdl 5e-9 and 20e-9). The measured Kvcdl of each cell replaces the assumed
range in the delay-cell study; `python -m retap filter --kvcdl <measured> --icp <chosen>` then
gives the smallest capacitor of the kit's MiM device.

Consequences for the pump:
- Icp is tens of nA. Drain leakage of the pump switches at 125 °C is of the order of 1 nA for
  minimum devices: switches are long-channel and the pump runs a *pulsed* current of width tp
  (a charge Icp·T per cycle delivered as (Icp·T/tp) for tp), which raises the instantaneous
  current 4–6× above leakage for the same jitter.
- Charge sharing: a 5 fF switch node precharged to the rail kicks vctrl by
  Cd/(C+Cd)·(Vdd−Vcont) = 0.28 mV (sky130, 16 pF, 0.9 V) and 0.25 mV (sg13g2, 12 pF, 0.6 V),
  ten times the per-cycle pump step Icp·T/C ≈ 25 µV
  (`python -m retap loop --t-ref 6.25e-9 --icp 64e-9 --c-filter 16.01e-12 --kvcdl 10e-9 --cd 5e-15 --vdd 1.8 --vcont 0.9`).
  The pump therefore needs the charge-sharing control of "Picosecond TDC Design", slide "Charge
  Sharing Control" (a unity-gain follower holding
  the off switch nodes at vctrl), or the kick alone exceeds the dither budget.
- Time constant τ = 1/ωn ≈ 156 µs on Icp: the fine loop only trims what the acquisition pump
  overshoots at its first reversal, one acquisition step of 8·Kvcdl·Icp·T/C ≈ 2 ps.
- The behavioural loop (`retap/loop/behavioural.py`, tests in `tests/test_behavioural.py`)
  runs this sequence cycle by cycle: with a linear 3.2–13 ns line it locks in 9.5 µs, matching
  the 9.4 µs above, and does not lock within 31 µs without the acquisition pump.

## 4. Static phase error ≤ 10 ps
Sources: the detector's setup-time offset (the master latch's input pair mismatch divided by
its edge rate), the mismatch of the reference and line-output paths into the detector (fan-in
and fan-out matched, identical buffers), and pump up/down mismatch. In a bang-bang loop a pump
imbalance does not shift the phase by the imbalance current times anything large: it skews the
up/down decision pattern, and the mean phase moves by a fraction of one dither step (< 0.5 ps
here). So the 10 ps is spent on the detector offset and path matching: with buffer edges of
~50 ps, 10 ps is 20 % of an edge, reachable with matched minimum buffers at SKY130 matching and
with 2× minimum area at SG13G2 (see "Tap DNL ≤ 0.3 tap rms over 40 MC runs"). Confirmed.

Note for the planted fault "pump up current doubled": for the reason just given its phase
shift is small; the benches must therefore also report the up/down decision ratio (1:1 when
balanced, 2:1 with the fault) so that a mis-sized pump is caught.

## 5. Tap DNL ≤ 0.3 tap rms over 40 MC runs
Made precise (table reason): rms per tap over the seeds, worst tap held to 0.3. For mismatch-
limited stages DNL[k] ≈ σ(stage delay)/delay, so per-tap rms over 40 runs ≈ σ_rel, and the worst
of 32 taps from 40 runs lies within about +30 % of it: σ_rel ≤ 0.23 meets the limit. The brief's
figure is loose against matching — a 0.5 × 0.5 µm starving device gave σ_rel ≈ 5.7 % on SG13G2
and ~1.4 % on sky130 (toolchain notes) — so matching does not decide sizes for this row; the
48.8 ps bins do: keeping σ_rel ≤ 5 % (bin DNL ≤ 0.2 LSB) asks starving devices of ≥ 0.4 µm²
on SG13G2 (Pelgrom, σ ∝ 1/√(WL): 5.7 % × √(0.25/0.4) = 4.5 %) and minimum area on sky130.
Confirmed. A halved starving device (planted fault) doubles one stage: its tap DNL is
2·32/33 − 1 = 0.94 in every run, so the worst-tap rms fails, as it must.

## 6. Current ≤ 1.5 mA and core area ≤ 0.02 mm²
Current at 160 MHz (switching C·V·f; 36 stages with dummies, two nodes a stage):

| part | sky130 (1.8 V) | sg13g2 (1.2 V) | basis |
|---|---|---|---|
| line (72 nodes × ~15 fF / ~10 fF) | 0.31 mA | 0.14 mA | C·V·f per node: 4.3 µA / 1.9 µA |
| interpolator (32 segments, 4 × R each) | 0.30 mA | 0.20 mA | Vdd/(4R) during the 2 × 195 ps each edge overlaps, R_unit ≈ 2 kΩ |
| sub-tap buffers (128 × ~5 fF) | 0.26 mA | 0.12 mA | C·V·f |
| detector, pump, start-up logic | 0.10 mA | 0.06 mA | two latches and a 5-bit counter at 160 MHz; pump tens of nA |
| **sum / budget** | **0.97 / 1.5 mA** | **0.52 / 1.5 mA** | margin for the starved and regulated cells' bias branches |

Area (20 000 µm²): filter 8000 µm² (40 %), line 32 + 4 dummy stages at ~80 µm² = 2900 µm²,
interpolator 128 resistors with contacts ~2500 µm², detector + pump + start-up ~2000 µm², guard
rings and routing ~30 % of the rest ≈ 2200 µm²: 17 600 µm², 12 % margin. Both confirmed.

## 7. Invariants
- Coverage at every corner, made measurable: 195.3 ps must lie inside the stage's tuning range
  with ≥ 10 % of the control range left on each side at all 45 corners (table reason).
- Period steps: lock regained for 2/3·T < T' < 2·T (`retap.loop.period_step_relocks`), a lost
  flag outside; confirmed from "Picosecond TDC Design", "Bang-Bang DLL Nonlinear Analysis".
- DRC and LVS clean before simulation: confirmed, as a count (0) and a flag.

## Addendum, 2026-12-17: the line's control law and the loop budget from its measured figures (issue 28)
The table above does not change. What changed is what the loop is budgeted from: the measured
line, not an assumed Kvcdl.

**The law.** The SKY130 line's bias is a linear voltage-to-current converter (retap/cells/starved.py,
law `vi`): vctrl over a source-degenerated NMOS (4/0.5 µm over 30 µm of res_high_po, about 31 kΩ)
into a wide PMOS diode, copied 2:1 into the vbn diode, where a floor current from vdd through
240 µm of res_high_po (about 220 kΩ) joins it, and from vbn into the vbp diode. The diodes are at
minimum width, so the starvers (15× and 21× them) reach the gate drive the slow corner needs.
After extraction (Magic, each capacitance once, each corner at its paired R/C extraction, the kit's
`combined` library; `taskset -c 4-6 .venv/bin/python -m retap.benches.control_law` on commit
33e64a3 plus this issue's tree, committed unchanged in code as 0c9fc4a..201cd7f) the line passes both edges at every tap from vctrl = 0
to vdd at tt, ss/1.62 V/125 °C and ff/1.98 V/−40 °C, and covers T/32 inside 10–90 % of that range:

| corner | lock (of vdd) | headroom | Kvcdl at lock, rise / fall (ns/V) | rise / fall tap at lock (ps) | line current at lock (mA) |
|---|---|---|---|---|---|
| tt | 0.364 | 0.364 | 14.97 / 15.30 | 195.3 / 203.9 | 0.641 |
| ss | 0.542 | 0.459 | 2.56 / 2.92 | 195.2 / 187.4 | 0.628 |
| ff | 0.293 | 0.268 | 29.26 / 28.39 | 195.3 / 189.9 | 0.712 |

**Why Kvcdl is not gentle everywhere.** The whole line's Kvcdl is D'(I)·dI/dvctrl. The converter
gives the same dI/dvctrl at every corner (to the resistor's ±14 %), so the spread is D'(I) at each
corner's lock current. The extracted stage at ss is 175 ps a tap at vctrl = vdd (166 ps with its
starvers' gates at the rails): T/32 lies 12 % above its fastest, where D(I) is nearly flat, so ss
locks in the law's upper half at 2.6 ns/V; tt and ff need little current and lock just where the
converter turns on, on the steep part of D(I). A delay that is ~1/I away from the stage's floor
makes that spread (11.4× here) whatever the law's slope; it shrinks only with a faster stage
at ss (less extracted load: on this line's first extraction at tt with the bias nodes forced,
the extracted stage took 156 ps a tap against the schematic's 105, and 120 with its capacitors
removed, 143 with its junction areas removed: a scratch experiment, decks not kept) or a law
whose dI/dvctrl grows with vctrl. The 2× target is not met and
is on the unmet list (with tracking_jitter_pp, whose budget it sets).

**The budget** (retap/loop/budget.py, tests/test_loop_budget.py): Jpp = 4·Kvcdl·Icp·T/C ≤ 2 ps at
the steepest corner fixes Icp/C ≤ Jpp/(4·Kvcdl_max·T); the start-up ramp runs vctrl from vdd to
the lock point at N·Icp/C, so the acquisition ratio is N ≥ span_max·C/(Icp·10 µs) (half the lock
budget); C is the smallest MiM array whose fine current is ≥ 40 nA. With Kvcdl_max = 29.3 ns/V
(ff) and the longest span 1.40 V (ff: 1.98 V × (1 − 0.293)): Icp/C ≤ 2.73 kA/F, C = 14.64 pF
(9 × 28.52 µm cap_mim_m3_1, 7,321 µm²) for Icp = 40.0 nA, N = 52 (2.08 µA of acquisition
current), Jpp = 2.0 / 1.0 / 0.2 ps at ff / tt / ss, the ramp 9.8 / 8.1 / 5.2 µs, the current with
the control blocks 0.80 mA at worst: Jpp and the ramp hold together on paper, the current row
too; the area row does not (the core is 24,666 µm² whatever the filter, which lies over the logic
rows). The behavioural loop (retap/loop/behavioural.py) on each corner's extracted curve with
this C, Icp and N·Icp, from start-up at vdd, locks in 8.1 / 5.2 / 10.0 µs at tt / ss / ff with
0.28 / 0.05 / 0.51 ps of dither (a model: no detector offset, pump mismatch, leakage or noise).
The price is an acquisition pump 6.5 times the drawn one (8×). Same run; in CI
tests/test_line_coverage.py::test_loop_budget_and_behavioural_loop_on_the_extracted_line. The
drawn pump is not resized to this budget here (issue 29 draws the core with this line).
