# Retap — DLL timing-core generators for SKY130 and SG13G2

Python generators that size, draw, check and simulate a delay-locked loop for multichannel TDCs:
a 32-tap voltage-controlled delay line locked to one 160 MHz period (195.3 ps a tap) with a
4-sub-tap resistive interpolator (48.8 ps bins), a DFF bang-bang phase detector, a matched charge
pump, a MiM filter capacitor and a start-up sequencer — with three rival delay cells, on two open
kits, to find which cell gives the smallest loop that meets one specification on both.
The platform group's brief is `../shared/brief.md`; the source documents are in
`../shared/reference/`.

## Quick start (a fresh machine: ngspice, Magic, netgen, KLayout and the kits under `$PDK_ROOT`)

    make study     # set up (.venv from requirements.txt), run the main job: SKY130, typical corner
    make test      # the same set-up, then the test suite (what .ci/run runs)

`make study RUN=tests/cases/sky130_short.yaml` runs another run description; `make help` lists
every target. Results go to `build/<kit>/<block>/` (git-ignored); each command prints where.

## What is where

| folder | concern |
|---|---|
| `retap/kits/` | everything kit-specific, as data with the kit file each value came from: devices, model libraries and corner sections, corners, supply, mismatch switch, MiM density, poly sheet resistance, GDS layers, rules |
| `retap/loop/` | loop equations (ωn, tracking slope, Jpp, charge sharing, period-step rule) and the filter/pump choice |
| `retap/cells/` | one parameterised description per circuit, read by both the netlister and the layout generator |
| `retap/layout/` | gdstk primitives |
| `retap/signoff/` | DRC, LVS and extraction wrappers and their tool scripts |
| `retap/benches/` | ngspice decks (jinja2 templates with `.control` scripts), the runner and measurements |
| `retap/spec/` | `table.csv` (the specification, the brief's figure beside ours), `hand-analysis.md`, the checker |
| `retap/study/` | the main job, the comparison and the hand-over views |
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
- `check RESULTS.json [--only-measured]` — hold a results file against `retap/spec/table.csv`;
  prints measured, our limit, the brief's figure and the margin per row and corner; exit 1 on
  any failure (an unmeasured row fails unless `--only-measured`).
- `characterize --kit K --cell C --corners typical|short|full` — delay-cell characterisation.
- `run [RUN.yaml]` — the main job. `doctor` — check the kits and tools.
- `gate [--kit K ...]` (`make gate`) — after a test run: every figure and planted fault the tests
  recorded (under `build/ci/`), held once more against the whole table per kit, with the brief's
  figure beside ours; a row no test measured, or a fault not caught by the check that should catch
  it, fails. Items not yet done are listed in `retap/spec/known_gaps.csv` with their issue and are
  printed as GAP, never as PASS (a listed item that passes fails too, so the list only shrinks).
  `make test` runs it after pytest; `.ci/run` prints the wall time of each stage.
- `handover --kit K [--char CHAR.json] [--results RESULTS.json]` (`make handover KIT=K [RESULTS=R]`) —
  under `build/<kit>/handover/`: LEF of the core layout checked against its GDS, xschem symbol and a
  bench that places it, the Verilog-A line model compiled by OpenVAF and held against the behavioural
  model in ngspice, and the datasheet (only from a results file: no figure is typed).
- `study [--kits ...] [--cells ...] [--corners short|full] [--seeds N]` (`make study-short`,
  `make study-full`) — every cell on every kit: characterisation (reused when corners, seeds and line
  netlist match), the behavioural loop, the core signed off, every row's worst corner and margin, the
  ranking; writes `build/study/study.json` and `docs/study.md` with its plots.

Bad input (unknown kit, corner, cell or key, a non-positive frequency, a supply beyond the kit's
devices, an empty seed list, no `$PDK_ROOT`, a missing tool) stops with one line naming the field
and the allowed values, exit status 2. Results are written under a temporary name and renamed when
complete.

## Packages

Python 3.11 venv from `requirements.txt` (pinned): numpy, scipy, gdstk, klayout, spicelib,
jinja2, pytest (+ pytest-xdist for parallel tests), matplotlib, PyYAML. Every package the brief
names is served by PyPI; none was replaced.

## Specification

`retap/spec/table.csv` is fixed after the first milestone. Its `brief` column is the brief's
figure, unchanged; `limit` is ours; any difference carries its reason (`retap/spec/hand-analysis.md`
gives the hand analysis behind every row). In short: every limit of the brief is confirmed; the
tap and bin rows get the tolerance that the static phase error implies, the coverage invariant
becomes "≥ 10 % of the control range left on each side", the supply row is a coverage check, and
the tap DNL is held per tap over the Monte Carlo seeds (worst tap). The hand analysis shows that
the 2 ps jitter and 20 µs lock time cannot both be met by one pump current, whatever the kit,
cell or capacitor: the start-up ramp runs on an 8× acquisition pump.

Other targets: `make characterize KIT=sg13g2 CELL=diff CORNERS=full`, `make signoff KIT=sky130
BLOCKS=core` (`python -m retap signoff --kit K --block B` writes `build/<kit>/<block>/signoff.json`).

## Sign-off and extraction engines

SKY130: Magic 8.3 `drc(full)` with the kit's KLayout deck as a second opinion, netgen LVS, Magic
parasitic extraction (`extresist`; Magic before 8.3.679 double-counts sidewall capacitance, so its
C is pessimistic). SG13G2: the kit's `run_drc.py` (full rules, density only on a finished tile)
and `run_lvs.py --run_mode=deep`; extraction with klayout-pex (2.5D, RC), installed by the flow
into `build/kpex-venv` from pyenv's Python 3.12; where it cannot be installed the flow falls back
to a `klayout.db` wire-RC estimate (`retap/signoff/wire_rc.py`) and says so in `signoff.json`.
The SG13G2 core (18,664 µm², within the 0.02 mm² row; `retap/layout/sg13g2_core.py`) is extracted
(and the filter) by that estimate on purpose: kpex took 126 s on the detector, 26 min on the
sequencer alone, and was stopped after 63 min on the core.
The diff and regulated cells' blocks, the interpolator segment and both cells' 32-tap lines (with
dummies and a guard ring) are drawn on SG13G2 by the row-pair placer (`retap/layout/sg13g2_cells.py`:
rppd lie in the N rows, the regulated stages' vreg-bodied pMOS get pairs of their own) and sign off
with the rest, extracted by kpex (diff line 33 min, regulated line 14 min). `make signoff KIT=sg13g2`
(18 blocks) ends with a table of each block's step times; all passed in 58 min while the two lines
still took the estimate, so about 1 h 45 min with their kpex runs.

Simulating an extracted netlist (`retap/benches/postlayout.py`, docs/postlayout.md): the SKY130 core
layout labels the nets a bench watches (`tap0`, `lout`, `early`, the sequencer's registers) so the
extraction keeps their names; `retap/signoff/reduce.py` joins the supply nets and eliminates every
RC node faster than 1 ps (TICER), exact at DC: 65,069 R and 43,762 nodes become 9,267 R and 4,445
nodes; with `.option klu` the reduced core runs at 1.7 times its schematic's cost (unreduced: 9.5
times, and the default sparse solver 3.3 times slower again). The wire-RC estimate gives supply
nets their capacitance but no lumped series resistor (it had put 1.6 kohm in series with the
SG13G2 core's vdd).

## Status (what is known to be missing)

`make test` ends with `python -m retap gate`, which prints the whole table per kit and the planted
faults; what is not done yet is listed in `retap/spec/known_gaps.csv` with its issue. In short:

- **After extraction the SKY130 core cannot lock** (issue 6, docs/postlayout.md): with Magic's R and
  C its line's fastest tap is 268 ps at tt (schematic 103 ps; 378 ps at ss/low/125 C, 200 ps at
  ff/high/-40 C): 2 to 3 fF of wiring on every node of
  the starved stages, against gates of 4 to 6 fF, make the line 2.4 times slower, and 195.3 ps is out
  of reach at any vctrl. The gate shows the four rows this breaks as known gaps. The cell must be
  re-sized or its tile re-drawn for its layout before anything after extraction can pass on SKY130.
  SG13G2's line slows 1.46 times under kpex: it reaches 195.3 ps at tt (fastest tap 127 ps) but at
  ss/low/125 C its fastest tap is 194 ps rising, 202 ps falling, with no headroom. Its core is
  extracted only by the wire-RC estimate (lock 0.58 V, headroom 0.48 at tt), which does not see the
  line's internal wiring, so the gate's SG13G2 rows after extraction are optimistic.

- **Period steps** (issue 3, closed at schematic level): the behavioural loop relocks 0.75 T and 1.5 T
  and loses 0.6 T and 2.2 T at the short corners on both kits, after the delay sweep's slow end was
  refined to 2 T/32 and the SG13G2 starvers re-sized (fastest stage at ss/low/125 °C 137 ps). With
  the fine pump alone a step takes up to ~0.5 ms to relock (SKY130 ss, 0.75 T); no row limits that.
  Open for the 45-corner study: the SKY130 line's fastest stage is 157.4 ps at ss/low/-40 °C and
  149.1 ps at ss/low/27 °C (4-tap sweep, `python -m retap.cells.starved_sizing sky130 --full`),
  slower than 0.75 T/32 = 146.5 ps, so a 0.75 T step cannot relock there (SG13G2: 142.0 ps worst).
- **Transistor-level loop** (issue 6): with the detector comparing tap 0 with tap 32 through matched
  buffers (commit 8d13f96) the SKY130 core at tt sat at 194.9 ps a tap and -12 ps phase error in an
  82-cycle run at a 0.5 pF test filter (its dither is ~55 ps p-p); a run at the real 16 pF filter
  is still needed. The loop rows the gate holds come from the behavioural loop calibrated on the
  characterised line, which does not model the detector's edge-shape offset. Lock at the real filter
  is ~27 µs on SKY130 in the calibrated loop with the measured vctrl capacitance (the 8x acquisition
  pump is too weak there); the sequencer's `lost` flag also rises on in-range steps that slew for more
  than 32 decisions. After extraction: the lock bench's levels run in CI at three corners on both
  kits (`tests/test_postlayout.py`); its detector flip (the static phase error with the real edges)
  is a slow test and still drifts with the bias settling (SKY130 schematic tt: -17 ps in a first,
  unsettled run).
- **SG13G2 extraction**: the core and filter use the wire-RC estimate (kpex: 63+ min on the core,
  19+ min on the filter); the other blocks and the lines use kpex (starved line32: 785 s).
- **Sub-taps**: the uneven string split (`interp.WEIGHTED`) is the default and both layouts draw it:
  worst sub DNL 0.10/0.15/0.13 (SKY130 tt/ss/ff) and 0.04/0.10/0.11 (SG13G2), 32-tap line at lock;
  0.26 sub worst over the 45 SKY130 corners (docs/cells-sky130.md).
- **45-corner characterisation** (issue 3): every cell on both kits has run at 45 corners x 40
  seeds at schematic level (docs/cells-*.md). Starved covers 195.3 ps everywhere on both kits;
  diff covers everywhere but fails tap DNL (SKY130 2.18, SG13G2 0.84 tap); regulated misses
  195.3 ps at 5 SKY130 corners and 3 SG13G2 ff corners (its range is narrow). SG13G2 decks that
  stopped on "timestep too small" at -40 C now run through with the runner's one retry with a
  1 Tohm shunt; the SG13G2 starved 45-corner run predates it (35 of 40 seeds; a 40-seed typical
  run was made this session). SG13G2 starved sub-taps reach 0.37 sub at ss/low/-40 C.
- **Delay cells**: diff fails tap DNL on both kits (its tap converter) and does not lock in the core
  (its delay rises with vctrl); regulated fails the core area; starved is the candidate at schematic
  level (docs/study.md, `make study-short`), but not after extraction on SKY130 (above).
- **CI time**: a clean clone on two cores (`taskset -c 0,1`, the other six busy with
  characterisations) ran 332 tests and the gate in 3204 s (53 min 24 s), the post-layout lock
  bench at three corners on both kits included (SKY130 125-172 s a corner: it stops after the
  vdd level; SG13G2 223-446 s, with KLU, which SG13G2 has since dropped: on eight cores its three
  took 304/498/788 s without it, so expect about 60 min on two). The gate: SKY130 PASS with the
  four post-layout rows as known gaps, SG13G2 PASS, every planted fault caught. On eight cores the
  final commit ran 333 tests and the gate in 1209 s. The previous session's two-core run, without
  the post-layout tests, took 47 min 56 s.
  The ngspice result cache (`build/cache/ngspice`, off with `RETAP_SIM_CACHE=0`) serves decks that
  several tests run word for word.