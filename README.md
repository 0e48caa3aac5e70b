# Retap — DLL timing-core generators for SKY130 and SG13G2

Python generators that size, draw, check and simulate a delay-locked loop for multichannel TDCs:
a 32-tap voltage-controlled delay line locked to one 160 MHz period (195.3 ps a tap) with a
4-sub-tap resistive interpolator (48.8 ps bins), a DFF bang-bang phase detector, a matched charge
pump, a MiM filter capacitor and a start-up sequencer — with three rival delay cells, on two open
kits, to find which cell gives the smallest loop that meets one specification on both.
The platform group's brief is `../shared/brief.md`; the source documents are in
`../shared/reference/`.

## Quick start (a fresh machine: ngspice, Magic, netgen, KLayout and the kits under `$PDK_ROOT`)

    make study     # set up (.venv and the kpex venv), run the main job: SKY130, typical corner
    make test      # the same set-up, then the test suite and the gate (what .ci/run runs)

The main job prints every row with the level of its figure and says how many rows are met at a
sign-off level (none: its figures are schematic and behavioural); it exits 1 while a figure
fails its limit (in the `make study` run recorded in commit 01ea734, 7 minutes on four cores:
the lock time, 26.5 us at tt with the drawn pump). `make study RUN=tests/cases/sky130_short.yaml`
runs another run description; `make help` lists every target. Results go to
`build/<kit>/<block>/` (git-ignored); each command prints where.

## What is where

| folder | concern |
|---|---|
| `retap/kits/` | everything kit-specific, as data with the kit file each value came from: devices, model libraries and corner sections, corners, supply, mismatch switch, MiM density, poly sheet resistance, GDS layers, rules |
| `retap/loop/` | loop equations (ωn, tracking slope, Jpp, charge sharing, period-step rule) and the filter/pump choice |
| `retap/cells/` | one parameterised description per circuit, read by both the netlister and the layout generator |
| `retap/layout/` | gdstk primitives and placers; `tile.py`, the kit-free compact line tile (docs/line-layout.md); `stack.py`, stacked gates for the core's sequencer rows (docs/postlayout.md, issue 29) |
| `retap/signoff/` | DRC, LVS and extraction wrappers and their tool scripts; the checks of our own every sign-off runs beside the kits' decks: the block's pin list (`pins.py`), pins over no metal or bridging an open in it (`pin_bridges.py`), SKY130's resistor-head cuts (`res_heads.py`), the guard rings; the KLayout report reader (`lyrdb.py`) |
| `retap/benches/` | ngspice decks (jinja2 templates with `.control` scripts), the runner and measurements; the sizing loops that simulate (`*_sizing.py`) |
| `retap/spec/` | `table.csv` (the specification, the brief's figure beside ours), `hand-analysis.md`, the checker; `brief_items.csv` (the brief as a checklist), `known_gaps.csv` (the unmet list) and the gate |
| `retap/spec/long_runs/` | committed records of long-form runs (command, commit, the digest of the netlist they ran, seeds, result); the gate counts one only when CI built the same netlist |
| `retap/spec/ci_runs.csv` | recorded clean-clone CI runs (date, commit, cores, seconds, tests, command): `ci.time` is judged from these |
| `retap/study/` | the main job, the comparison and the hand-over views |

Lower layers never import higher ones, and no module imports itself round a circle
(`tests/test_imports.py` holds the import graph): errors and util; kits; loop, spec and runcfg;
cells; layout; signoff; benches; study; the command line.
| `tests/cases/` | inputs the project writes itself (run descriptions, checker cases) |
| `tests/fixtures/` | files from elsewhere (a verbatim copy of the brief) |

## Command line

`python -m retap <verb> --help` for each verb:
- `validate RUN.yaml` — read a run description (kit, `f_ref_hz`, supply, corners, seeds) and list
  its corners. Corners are `typical`, `short` (typical, ss/low/125 °C, ff/high/−40 °C), `full`
  (5 processes × 3 supplies × 3 temperatures = 45), a list, or a product mapping.
- `loop --t-ref --icp --c-filter --kvcdl [--cd --vdd --vcont] --json` — loop figures in SI units.
- `filter --kit K --kvcdl S_PER_V (--icp A | --filter-area-um2 A)` — smallest MiM filter
  capacitor meeting the jitter limit, its area, and the lock time and acquisition scheme.
- `check RESULTS.json [--only-measured]` — hold a results file's values against `retap/spec/table.csv`
  (each figure's level is printed; a pass below the sign-off level says so);
  prints measured, our limit, the brief's figure and the margin per row and corner; exit 1 on
  any failure (an unmeasured row fails unless `--only-measured`).
- `characterize --kit K --cell C --corners typical|short|full` — delay-cell characterisation.
- `run [RUN.yaml]` — the main job. `doctor` — check the kits and tools.
- `gate [--kit K ...] [--unmet]` (`make gate`) — after a test run: every item of the brief
  (`retap/spec/brief_items.csv`: each table row per kit, each invariant, part, bench, planted
  fault, hand-over view, next-release item and CI requirement, the brief's words quoted) is met
  by what the tests recorded under `build/ci/`, or stands on the one list of what is unmet,
  `retap/spec/known_gaps.csv`, with its issue and best figure so far. An item neither met nor
  listed fails the gate; so does a listed item that is met (the list only shrinks) or a listed
  name that is no item. Figures name their level: only figures after extraction (or from a
  model calibrated on the extracted netlist, or the signed-off layout for area, DRC and LVS)
  meet a row; schematic, behavioural, estimate and design figures are printed beside them as the
  best so far. `ref_frequency` and `supply_range` are conditions, not figures: they are met by
  the conditions (reference frequency, supply) of the sign-off figures that meet their own rows.
  A long-form figure comes from its record in `retap/spec/long_runs/` and counts only when this
  run built a netlist with the record's digest. `ci.time` is judged from `retap/spec/ci_runs.csv`,
  never from the run's own clock. Planted faults count only when caught by the right check at
  such a level. `--unmet` prints the list alone; `.ci/run` ends with it.
- `handover --kit K [--char CHAR.json] [--results RESULTS.json]` (`make handover KIT=K [RESULTS=R]`) —
  under `build/<kit>/handover/`: LEF of the core layout checked against its GDS, xschem symbol and a
  bench that places it, the Verilog-A line model compiled by OpenVAF and held against the behavioural
  model in ngspice, and the datasheet (only from a results file: no figure is typed).
- `study [--kits ...] [--cells ...] [--corners short|full] [--seeds N]` (`make study-short`,
  `make study-full`) — every cell on every kit: characterisation (reused when corners, seeds and line
  netlist match), the behavioural loop, the core signed off, every row's worst corner and margin, the
  ranking; writes `build/study/study.json` and `docs/study.md` with its plots.

Bad input (unknown kit, corner, cell or key, a non-positive frequency, period, current,
capacitance or line gain (`loop`, `filter`), a supply beyond the kit's devices, an empty seed
list, no `$PDK_ROOT`, a missing tool) stops with one line naming the field
and the allowed values, exit status 2. Results are written under a temporary name and renamed when
complete.

## Packages

Python 3.11 venv from `requirements.txt` (pinned): numpy, scipy, gdstk, klayout, spicelib,
jinja2, pytest (+ pytest-xdist for parallel tests), matplotlib, PyYAML. Every package the brief
names is served by PyPI; none was replaced.

## Specification

`retap/spec/table.csv` is fixed after the first milestone. Its `brief` column is the brief's
figure, unchanged; `limit` is ours, equal to the brief's or tighter, and `tests/test_spec.py`
computes the specification's limits from the brief's own lines and fails on any row that is looser,
whatever its reason says (a limit a hair wider on one side, a narrower supply band, a lock limit
of 20.9 us with a reason: each fails). `retap/spec/hand-analysis.md` gives the hand analysis
behind every row. In short: every limit of the brief is confirmed; the tap and bin rows get the
tolerance that the static phase error implies (195.0..195.61 ps and 48.75..48.87 ps: inside both
the exact T/32 and the brief's rounded figure); the static phase error is signed and held as
|x| <= 10 ps; the coverage invariant becomes "≥ 10 % of the working range left on each side"
(the working range: the vctrl range over which every tap propagates both edges at that corner,
found by the bench, not the rails); the supply row is a coverage check (the sign-off figures'
supplies must reach both ends); the tap DNL is held per tap over the 40 Monte Carlo seeds (worst
tap). `tests/test_gate.py` holds every row just past its limit on each side and kind (band ends,
upper limits, |x| on both signs, flags, coverage at each end of each kit's supply) and at it.

Corners are kit data: `retap/kits/*.py` (`rc_corners`) pairs each process corner with its
resistor and capacitor model corners and its extraction corner (slow with high R and C, fast
with low, the rest nominal), and `Kit.model_lines` loads the paired sections (SKY130's combined
library has no section with ss FETs and high R/C, so a generated library under `build/models/`
includes the kit's own files in that combination). `tests/test_kit_corners.py` holds the
pairing against the values in the kit files. SKY130's post-layout benches run each corner on
the extraction it pairs with (Magic's `ngspice()`, `ngspice(hrhc)` and `ngspice(lrlc)` styles).

## Sign-off and extraction engines

SKY130: Magic 8.3 `drc(full)` with the kit's KLayout deck as a second opinion, netgen LVS, Magic
parasitic extraction (`extresist` for the resistance). Magic 8.3.629's `extresist` mishandles
coupling capacitance: it adds each net's coupling again as grounded C, keeps the coupling caps too
on labelled nets (counted twice) and drops both on anonymous ones. `retap/signoff/magic.py`
therefore writes every parasitic capacitor afresh from the `.ext` file (each capacitance once:
a net's ground C spread over extresist's points, each coupling pair one capacitor) and refuses a
netlist whose total per net or per pair differs from the `.ext` (tests/test_pex_count.py,
tests/test_line_tile.py). SG13G2: the kit's `run_drc.py` (full rules, density only on a finished tile)
and `run_lvs.py --run_mode=deep`; extraction with klayout-pex (2.5D, RC), which `make venv`
installs into `build/kpex-venv` from Python 3.12 (`python -m retap.signoff.kpex --install`).
Neither kit's sign-off runs the antenna rules yet: the DRC rows are on the unmet list until it
does (issue 18). Neither LVS tool holds the block's pin list (both pair top-level pins by name and
let a pin that reaches no device pass), so both sign-offs hold it themselves
(`retap/signoff/pins.py`): the schematic's `.subckt` line must list the block's pins in the
block's order, and the layout the same set (SG13G2: the deck's extracted ports, and the top
cell's pin labels on drawn metal for a pin that reaches no device, which the deck drops).

The extraction engine of every block is a rule stated up front in `retap/kits/*.py`
(`pex_engines`), never swapped because a run took long, and no wall-clock limit decides any
result (ngspice, Magic, netgen, KLayout, kpex and xschem run to the end). SKY130: Magic for
every block. SG13G2: klayout-pex for every block except the core and the filter, which get the
`klayout.db` wire-RC estimate (`retap/signoff/wire_rc.py`) because kpex ran past 63 min on the
core and 19 min on the filter (runs recorded in commits 0c7a422 and 8c29391, their commands not
recorded); `signoff.json` names the engine and the level of its netlist
(`pex_level`: `extracted` or `estimate`), and a figure from the estimate never meets a row.
A missing tool (kpex included) stops with a message naming it; nothing falls back or skips.
The diff and regulated cells' blocks, the interpolator segment and both cells' 32-tap lines (with
dummies and a guard ring) are drawn on SG13G2 by the row-pair placer (`retap/layout/sg13g2_cells.py`)
and sign off with the rest (long form; kpex took 33 min on the diff line and 14 min on the
regulated line in the runs recorded in commit e79868e, their commands not recorded).

Simulating an extracted netlist (`retap/benches/postlayout.py`, docs/postlayout.md): the SKY130 core
layout labels the nets a bench watches (`tap0`, `lout`, `early`, the sequencer's registers) so the
extraction keeps their names; `retap/signoff/reduce.py` eliminates every RC node faster than 1 ps
(TICER), exact at DC, and never joins supply nets: the supply wiring's R is part of the result
(joined supplies had hidden the folded line's li-only guard ring). The meshes the elimination
leaves hold many weak resistors beside strong paths; those below 1 % of a node's conductance are
dropped (`PRUNE_REL`). One level of the extracted core's bench takes minutes of one core, so
SKY130's extracted-core bench is long form; docs/postlayout.md gives the figures and the runs
behind them. The compact line itself runs in CI at the three short corners with both of the
kit's model libraries, each corner on its paired R/C extraction (tests/test_line_coverage.py).
The wire-RC estimate gives supply nets their capacitance but no lumped series resistor (it had
put one in series with the SG13G2 core's vdd: commit 212357b).

## Status (what is known to be missing)

The status is the unmet list, `retap/spec/known_gaps.csv`: every item not met, with its issue,
its best figure so far and why. `.ci/run` ends by printing it (`python -m retap gate --unmet`),
and the gate prints how many items its run met; this README quotes no count. A figure below
names the test or command that made it and the commit that recorded it. The headlines:

- **No core meets the table after extraction.** SKY130 (Magic R+C): the line is sized against its
  extracted load (issue 16, commit 7d7ab97). CI's open-loop lock search on it
  (`tests/test_line_coverage.py`, commit 4f41f2f) reaches 195.3 ps a tap on both edges at the
  three short corners, each on its paired R/C extraction, with the kit's default library
  (libs.tech/combined); with libs.tech/ngspice its rising edge is 201.6 ps a tap at ss/low/125 °C
  even at vctrl = vdd (same test and commit). That search stops at T/32 by construction, so it
  meets neither the tap delay nor the bin width row: both are closed-loop quantities and stay on
  the list until a closed-loop run after extraction exists. The tap DNL row is met only by a
  40-seed long form on the netlist CI builds (a record in `retap/spec/long_runs/`); CI runs 8
  seeds as its short form. The record there (0.0283 tap; the record names its command and
  commit) is the issue-27 line's; on issue 28's line the 40-seed run lost two seeds whose whole
  line the bias's mismatch slowed past the deck's window (recorded in commit f61ed11, its command
  not recorded), so the row is back on the list (CI's 8 seeds: 0.0289 tap, the short form of
  `tests/test_line_coverage.py` on the vi-law line, recorded in commit f61ed11; the test run's
  command is not recorded). Headroom is measured on the
  working range (the vctrl over which every tap passes both edges), not to the rails. Issue 28
  gave the SKY130 line a linear voltage-to-current bias with a floor current (the `vi` law,
  retap/cells/starved.py): the extracted line passes both edges from vctrl = 0 to vdd at the
  three short corners and its headroom with libs.tech/combined is 0.364 / 0.459 / 0.268 at tt /
  ss / ff (`python -m retap.benches.control_law` on 33e64a3 plus the tree committed as
  0c9fc4a..201cd7f, docs/line-layout.md, and the clean-clone `.ci/run` at f61ed11,
  `tests/test_line_coverage.py`); the row stays unmet for the libs.tech/ngspice cross-check at
  ss (-0.077 in the clean-clone `.ci/run` at f61ed11). Kvcdl at the lock point is 15.0 / 2.6 /
  29.3 ns/V at tt / ss / ff (the same control-law run): the extracted stage at ss is within 15 %
  of T/32 at full drive, so the spread is 11.4x against the 2x target; the loop budget from
  these figures (C 14.6 pF, Icp 40 nA, a 52x acquisition pump) holds Jpp <= 2 ps and the ramp
  together on paper and in the behavioural loop (the same run; the hand analysis, "Addendum,
  2026-12-17: the line's control law and the loop budget from its measured figures"). The core
  redrawn with
  this line, its sequencer drawn as stacked gates and its filter in one row over the logic
  (issue 29), is 19,466 um2 against the 20,000 um2 row (`python -m retap signoff --kit sky130
  --block core` on d1afc3a, the GDS box read back); its extracted lock bench finds the lock point
  at 0.40 / 0.24 / 0.30 of the rails' headroom at tt / ss / ff (the settings of
  `tests/test_postlayout.py::test_extracted_core_lock_point` run by a script of its own on
  d1afc3a, its command not recorded, recorded in commit b8fb73c: docs/postlayout.md, "Issue 29";
  CI runs tt). The filter's band between the tap straps sets that
  area; 18,000 um2 would need plates over the line too (docs/postlayout.md).
  SG13G2: the core is extracted only by the wire-RC estimate, which signs nothing off; the
  kpex-extracted line's fastest tap at ss/low/125 °C is 194 ps rising and 202 ps falling (recorded
  in commit 3ac0b67, run not recorded): no headroom there (issues 17, 18).
- **The loop rows stand on models only.** The behavioural loop uses the drawn pump (the unit plus
  7 acquisition copies, measured at each corner) and the drawn filter (commit dd024c8). In CI
  (`tests/test_starved.py::test_loop_closed_on_the_measured_line`, in the clean-clone run at
  f61ed11) SKY130, on the schematic line with issue 28's control law, locks in 40.5 µs at tt
  (48.2 µs at ff/high/−40 °C) against the 20 µs row with 0.46 ps of dither at tt; SG13G2 in
  16.8 µs at tt and 20.1 µs at ff, where its dither alone is 3.3 ps peak to peak. Issue 28's
  budget on the extracted line's measured Kvcdl (a 52x acquisition pump) locks the same model in
  8.1 / 5.2 / 10.0 µs (`python -m retap.benches.control_law` on 33e64a3 plus the tree committed
  as 0c9fc4a..201cd7f; the hand analysis, its addendum). The model has no detector offset, pump
  mismatch, leakage or noise, and
  its parameters come from schematic runs: the gate does not count its figures.
- **Static phase error**: no detector flip measured after extraction. Issue 19 reports the
  detector's flip with 300 ps input edges at −8.5 / −8.9 ps (rising / falling sweep) on SKY130
  (−17.5 to +2.5 ps over 8 Monte Carlo seeds) and −29.5 / −30.7 ps on SG13G2 (−17 to −43 ps
  over 8 seeds), from decks of its own around the project's detector netlists on commit 372ee27
  (the decks are not in the repository and their commands are not recorded).
- **Benches**: none of the seven runs a short form on the extracted core in CI; the trnoise
  jitter bench is not built (issues 19-21).
- **Planted faults**: the layout faults (spacing cut, mis-sized device, short, open) are caught
  by DRC and LVS on both kits, and SKY130's halved starving device on the extracted line (tap
  DNL 0.43 tap: `tests/test_line_coverage.py`, commit 4f41f2f); the filter-halved and pump-open
  faults only inside the model, the doubled up current only as a DC ratio, SG13G2's halved
  starver on the schematic line: none of these counts yet (issues 17, 21). Every planted fault
  is a deliberate test bug applied to a copy (`tests/damage.py`); the layouts without their tap
  rings are GDS edits of a copy on both kits. On SKY130, sign-off also checks each poly-resistor
  head for its contact cut (Magic's tech file does not). Both kits compare the block's ordered
  pin list in LVS. A fixed list of damaged copies (`retap.spec.gate.DAMAGE`, brief item
  `ci.damage_list`) runs on the seven blocks of `DAMAGE_BLOCKS` on both kits: one device's W and
  one device's L just past the LVS setup's tolerance (SKY130 +1.5 % against netgen's 1 %;
  SG13G2 one 5 nm step: its deck compares MOS sizes exactly), two ports swapped, a port more, a
  port less; LVS must fail each and its report name the device or the pins; a W change inside
  SKY130's tolerance passes. On SKY130 one and every resistor-head cut removed fail the
  resistor-head check (`tests/test_lvs_damage.py`, `tests/test_res_heads.py`). A DRC deck that
  dies part way fails on both kits (`tests/test_signoff_garbled.py`).
- **Cells**: diff fails tap DNL, regulated misses 195.3 ps at some corners and the area row;
  starved meets the table at schematic level only. There is no winner after extraction, so the
  hand-over views and the study's verdict are on the list, as are the four next-release items.
- Slow tests each name the brief items they serve (`@pytest.mark.slow("bench.cold_start")`,
  or `"kit:item"`), which must be on the unmet list for the kits the test serves, or the CI test
  that runs their short form. A test of a listed item that still fails runs in CI as a listed
  miss (`@pytest.mark.listed_miss("sky130:core_area")`): its failure is expected while the item
  is listed, and a pass fails. `tests/conftest.py` refuses a mark that would hide an item.

CI time: `.ci/run` prints its wall time and its stage times, pytest's 40 slowest tests, the
40 tests that cost most in ngspice (the process's CPU time and ngspice's own analysis and set-up
times of every deck a test simulated, `tests/conftest.py` `ngspice_costs`) and the 40 that cost
most in CPU with every program they ran (`cpu_costs`, with the run's total); no gate judges a run
by its own clock. The brief's 60 minutes (item `ci.time`) is followed from the recorded two-core
runs in `retap/spec/ci_runs.csv` (each run with its commit, command and where it was recorded):
the worst two-core run of the newest recorded commit must be within 3600 s. Runs of `.ci/run` on
a clean clone with an empty HOME under `taskset -c 0,1` vary with the machine's load: two runs
of the tree of 0213f8b took 2561 s and 3245 s; two runs of 355c30a took 1304 s and, with the
machine's other cores busy, 4028 s. Issue 31 (CI within 30 minutes on two cores) moved to the
long form what the extracted line supersedes or what serves only listed items: SKY130's
schematic starved characterisation, the second SKY130 library's tt and ff coverage, SG13G2's
schematic working range and then its slow and fast corners (CI: the SG13G2 schematic line at
typical). It made decks shorter where the figures stay the same, each held by a test against the
old deck: the coverage's range ends taken from its first deck, the coverage and probe decks
stopped once the line is empty, the lock deck's +-2 % levels in the coverage window with the
current read at the lock level only, the Monte Carlo window 2.0 -> 1.5 nominal taps a stage, one
independent deck at lock for two checks, and no working-range probe for a line slower than T/32
at vdd on an edge (the libs.tech/ngspice cross-check at ss; its figure is the same). Recorded
two-core clean-clone runs (`env HOME=<empty> CI=true taskset -c 0,1 bash .ci/run`,
`retap/spec/ci_runs.csv`): 1b691b5 3786 s; 56e6278 2832 s (1014 passed, 1 listed miss, gate
PASS; 5257 s of CPU over all tests); e3d9d8e 3000 s (1015 passed, 1 listed miss, gate PASS;
5611 s of CPU). Test runs on the other six cores overlapped both runs. A third run, of 33bbbc9
with the other cores idle, took 3281 s (6128 s of CPU) and failed one test. That was the
behavioural filter-halved check, fixed next; the run is not recorded. The machine's speed
varied from run to run: the rival cells' sizing decks, the same in all three runs, took 13-55 %
more CPU in each later run than in the 56e6278 run (SG13G2 regulated coverage 109, 123 and 170
s). So these runs do not show what the cuts saved. The SG13G2 characterisation's test went from
561 s to 357 and 394 s. Both recorded runs are within the brief's 60 minutes (`ci.time` is met
and off the unmet list). Both are past issue 31's 30 minutes, so that issue stays open.
Reaching 30 minutes would mean moving tests out of CI that issue 31 itself keeps there:

- the rival cells at typical, about 520 s of CPU;
- the SG13G2 line's planted fault and 8-seed DNL, about 370 s;
- the extracted core's lock point, about 540 s;
- the main job's end-to-end run, about 300 s.

Older figures at schematic level are in docs/cells-*.md and docs/postlayout.md; docs/study.md
and docs/datasheet-*.md predate the levels and say so at their top. Each page names the runs
behind its figures.
