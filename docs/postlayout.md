# The core after extraction (issue 6)

> **Since issue 16:** the SKY130 core is drawn with the sized compact line
> (`retap/layout/core_tile.py`, docs/line-layout.md) and its extracted lock bench finds a lock
> point with its supply wiring kept; see "Issue 16" below. The figures further down predate it.

> **Since issue 15:** post-layout netlists count each capacitance once (the figures below came
> from Magic's `extresist` netlist, which counted coupling twice on labelled nets and dropped it
> on anonymous ones) and keep the supply wiring: supply nets are no longer joined. With its supply
> wiring kept, the SKY130 core's folded line shows no settled edge in the bench at all (its
> li-only guard ring puts a median 2.2 kohm between the vss pin and a device), and one level of
> the bench runs past 12 minutes (both recorded in commit f9d4c11, run not recorded): the SKY130
> core bench is long form until issue 16 redraws the core with the compact line
> (docs/line-layout.md). The figures on this page before "Issue 16" predate both changes. The
> runs behind every figure are listed at the end ("Runs behind the figures").

> **Since issue 27:** a headroom on this page is the lock point's distance to the rails
> (`min(v_lock, vdd - v_lock) / vdd`); the headroom row is now measured on the working range
> (the vctrl range over which every tap propagates both edges at that corner), so none of these
> headroom figures stands for the row. The tap delays and bin widths here come from open-loop
> benches (vctrl held); the table's tap and bin rows are closed-loop quantities.

The schematic-level study (docs/study.md, docs/cells-*.md) says the starved cell meets the table on
both kits. This page is what the signed-off layouts do once their wiring is extracted. Short
answer: **the SKY130 core cannot lock after extraction** (its line is 2.4 times slower than its
schematic and does not reach 195.3 ps a tap at any vctrl). **The SG13G2 line slows by about 1.5
times** under klayout-pex: it still reaches 195.3 ps at typical, but at ss/low/125 C its fastest
tap is 194 ps rising and 202 ps falling, so it has no headroom left there. Its whole core is only
extracted by the wire-RC estimate, which misses this.

## How the extracted core is simulated

- **Names.** The SKY130 core layout puts plain (non-pin) labels on the nets a bench watches or
  presets: `tap0`, `lout`, `early` and the sequencer's registers (`SU_h`, `SU_hb`, ...;
  `retap.cells.core.probe_nets`). Magic's extraction keeps those names; LVS still matches.
- **Reduction** (`retap/signoff/reduce.py`). Magic's `extresist all` gives 65,069 resistors between
  43,762 nodes on the core. Supply nets are joined (they held 35,000 of the resistors; the core
  draws about half a milliamp: no run recorded), then every node whose time constant is below 1 ps is eliminated
  (TICER: star-mesh elimination, its capacitors shared out to its neighbours). Result: 9,267 R,
  5,010 C, 4,445 nodes; exact at DC between every kept node, every capacitor's total kept
  (`tests/test_reduce.py`). Device terminals, pins and the watched nets are never eliminated.
- **Solver.** `.option klu`. Three reference cycles of the SKY130 core at tt (reltol 1e-3, 50 ps
  step cap, one thread, machine loaded; ngspice's own analysis time):

  | netlist | sparse (default) | KLU |
  |---|---|---|
  | schematic | 46 s | 32 s |
  | extracted, unreduced (65,069 R) | stopped after 12 min | 304 s |
  | extracted, reduced (9,267 R) | 181 s | **55 s** |

  `make bench-speed EXTRACTED=all` prints the same comparison on the current machine.
- **SG13G2** uses the sign-off's wire-RC estimate for the core (kpex ran over an hour on it: commit
  0c7a422, its command not recorded): one
  lumped R and C per pin net. Its supply net used to get a lumped series resistor too (1.6 kohm in
  series with the whole core, which doubled every delay); supplies now keep their C only.

## The lock bench (`retap/benches/postlayout.py`)

At the real filter a closed loop moves vctrl by microvolts a cycle, so the bench holds vctrl itself
(an ideal source in the test bench; the pump idles, the sequencer is preset to 'locked'):

1. *Levels*: the core at a constant vctrl, read after five cycles (the starving bias node is pulled
   by the line's switching and settles over about five cycles: 58 ps of 6.2 ns on SKY130). vdd
   first (if the fastest line is slower than T the loop cannot lock), then secant steps on
   1/delay until a level is within 4 % of T; the lock point and the control headroom follow, and
   the taps and sub-taps of that level (31 taps, 124 sub-taps on one edge; code density).
2. *Flip* (long form): at that level the reference period sweeps around the line delay, so the
   phase error crosses zero with nothing to settle; where the detector's call changes is the static
   phase error with the real line edges, the tap buffers and the wiring.

`tests/test_postlayout.py` runs the levels at typical and both extremes on both kits and hands
every figure to the gate at the level of the netlist it simulated (`extracted`, or `estimate`
for SG13G2's wire-RC core). CI ran them until issues 15 and 16; all are long form now, as are the
flip and the schematic twin.

## Findings (measured 2026-12-16)

| | SKY130 schematic | SKY130 extracted (Magic R+C) | SG13G2 schematic | SG13G2 extracted |
|---|---|---|---|---|
| fastest line, 32 taps, tt, in the core | 3.30 ns (103 ps a tap) | **8.59 ns (268 ps a tap)** | - | 2.96 ns (wire-RC core) |
| line alone, 31 taps, tt, vctrl = vdd | 2.76 ns | 6.66 ns (2.4x) | 2.70 ns | 3.94 ns (kpex, 1.46x) |
| line alone, 31 taps, tt, mid vctrl | 5.21 ns (0.94 V) | 12.70 ns | 2.93 ns (0.9 V) | 4.27 ns |
| line alone, 31 taps, ss/low/125 C, vctrl = vdd | - | - | 4.26 ns (137 ps a tap) | 6.00 ns (194 ps; falling 202 ps) |
| lock point at tt | 0.936 V, headroom 0.48 | none: 37 % of T short | - | 0.582 V, headroom 0.48 (wire-RC) |
| core current at the level nearest T | 0.44 mA | 1.01 mA (at vdd) | - | 0.44 mA |

Where the SKY130 delay goes (one starved stage loaded by 10 fF, tt, vctrl 0.94 V): schematic 187 ps,
the LVS netlist's devices with their junctions 194 ps, extracted capacitance only 274 ps, extracted
R and C 287 ps. It is the wiring capacitance: 2 to 3 fF on every node of the stage (input, middle,
output and both starved source nodes), against gates of 4 to 6 fF. The line's current doubles with
it (0.24 to 0.45 mA at vdd). The resistance adds little once the supplies are joined.

What that means for the study: on SKY130 the starved cell as sized does not meet the table after
extraction. Scaling the stage does not buy it back, because this tile's wiring grows with its
devices (the row placer gives every terminal its own li strip, column and track): the 32-tap line
alone, signed off and extracted the same way, tt, 31 taps at vctrl = vdd (rise / fall):

| stage widths | line area | schematic | extracted | extracted per tap | line current |
|---|---|---|---|---|---|
| as drawn (wn 1, wp 2, wns 3, wps 6 um) | 7,797 um2 | 2.76 ns | 6.66 / 8.05 ns | 215 / 260 ps | 0.45 mA |
| x2 | 10,146 um2 | 2.32 ns | 5.37 / 6.13 ns | 173 / 198 ps | 0.58 mA |
| x3 | 11,822 um2 | 2.15 ns | 4.74 / 5.22 ns | 153 / 168 ps | 0.68 mA |

Even x3 leaves no room for the slow corner, and the core (19,787 um2 of 20,000 then with the
line as drawn) would be over its area row. The next step is a tile with a fraction of the wiring
(shared diffusions, no per-terminal tracks inside a stage), not bigger devices.

The extracted cores at the short corners (CI at the time, `tests/test_postlayout.py`, commit
569ffe8, 2026-12-16):

| kit, corner | fastest tap (vctrl = vdd) | lock point, headroom | core current |
|---|---|---|---|
| SKY130 tt/nom/27 C | 268.2 ps | none (37 % of T short) | 1.05 mA at vdd |
| SKY130 ss/low/125 C | 378.2 ps | none (94 % of T short) | 0.90 mA at vdd |
| SKY130 ff/high/-40 C | 199.9 ps | none (2 % of T short) | 1.19 mA at vdd |
| SG13G2 tt/nom/27 C (wire-RC) | 92.5 ps | 0.58 V, 0.48 | 0.46 mA |
| SG13G2 ss/low/125 C (wire-RC) | - | 0.39 | 0.40 mA |
| SG13G2 ff/high/-40 C (wire-RC) | 60.6 ps | 0.56 V, 0.43 | 0.57 mA |

The SG13G2 rows are the wire-RC estimate's (pin nets only): optimistic, see the kpex line above. On SG13G2 the kpex-extracted line at ss/low/125 C is 194 ps a tap (rising) at vctrl = vdd: the
loop would sit at the rail there, and the falling edge (202 ps) misses. Neither kit's starved
core meets the coverage invariant after extraction.

## Issue 16: the SKY130 core with the sized tile line

The line (stage 2/4 um switches, 6.5/9 um starvers, all at L 0.15; met3 straps on its supply
rails) is drawn by the kit-free tile as one row, 424 x 20 um; the logic (tap buffers, detector
and its twin, pump, sequencer) is folded by the row placer into four rows as long as the line on
the line's top ring side, the two rings sharing that side; the filter's nine plates lie in one
row over the logic, never over the line. TB0 and TB32 stand over their taps' met2 runs (tap
wires 15.8 and 22.0 um); tap0_b and lout_b reach the detector pair in the middle of row 0 on
met2 routes of 257.85 um each (one carries an 11.4 um tail to match). Magic drc(full) 0,
KLayout deck 0, netgen LVS match with pins and no property errors; 59,257 R and 23,346 C,
reduced for simulation to about 28,500 R (weak mesh resistors below 1 % of a node's
conductance dropped: `PRUNE_REL`, 1.6x faster decks, 0.11 % on the line's tap delay), the
supplies never joined.

**Area: 23,252 um2 (425.9 x 54.6 um), over the 20,000 um2 row.** The line is 8,469 um2; the
logic's 1,358 um of rows at the row placer's ~8 um2 a transistor (the sequencer's 449
transistors are 60 % of it) take 34.6 um of height over the whole line length, and the filter's
plates need 30 um of it. The old folded core with the sized line would be 20,468 um2. On the
unmet list (core_area, issue 16).

Lock bench (`postlayout.lock_point`, pump idle, vctrl held; each corner on its own R/C
extraction: ngspice(), ngspice(hrhc), ngspice(lrlc); levels start at vdd, then the line's own
lock point; long-form `tests/test_postlayout.py::test_extracted_core_lock_point`, commit 3aa7403;
headroom to the rails):

| corner (extraction) | fastest line (vctrl = vdd) | levels run (V: line delay) | lock point, headroom | core current at the last level | wall |
|---|---|---|---|---|---|
| tt/nom/27 C (ngspice()) | 3.655 ns (114.2 ps a tap) | 1.8: 3.655 ns; 0.843: 6.474 ns | 0.888 V, 0.49 | 0.99 mA | 616 s |
| ss/low/125 C (ngspice(hrhc)) | 5.713 ns (178.5 ps) | 1.62: 5.713; 0.938: 6.674; 1.213: 5.896; 1.080: 6.066 ns | 1.034 V, 0.36 | 0.98 mA | 813 s |
| ff/high/-40 C (ngspice(lrlc)) | 2.422 ns (75.7 ps) | 1.98: 2.422; 0.815: 6.442 ns | 0.837 V, 0.42 | 1.06 mA | 773 s |

The bench stops at the first level within 4 % of T and takes the lock point on 1/delay from the
levels (`near`); the line inside the core is 3-10 % slower at a given vctrl than the line alone
(the tap buffers on tap 0 and tap 32, the core's supply path), so the core locks a little higher
(tt 0.49 of vdd against the line's 0.47, ss 0.64 against 0.58). At the tt lock level: tap DNL
0.023, sub-tap DNL 0.32 (code density: DNL 0.32 LSB, INL 0.28 LSB); ss: 0.032, 0.54 (0.54 LSB,
INL 0.80 LSB); ff: 0.029, 0.35 (0.35 LSB, 0.31 LSB): the interpolator's split (retap/cells/interp.py)
cannot make the sub-taps even at both extremes with this string. Libraries:
libs.tech/combined (the kit's default). These are long-form figures (tests/test_postlayout.py,
slow): CI runs the line alone at the three corners.

## Issue 29: the SKY130 core within 0.02 mm2

**Area: 19,466 um2 (458.0 x 42.5 um, the GDS box read back), within the 20,000 um2 row by
2.7 %** (`python -m retap signoff --kit sky130 --block core` and `postlayout.signed_core` on
commit d1afc3a; `tests/test_core_sky130.py::test_core_area_within_spec` reads the box back).
The line is issue 28's vi-law tile line, unchanged (455.8 x 19.7 um inside its ring). Above it:

- **Row 0** as before, every transistor drawn beside the next (the tap buffers over their taps,
  the detector and its twin in the middle, three pump units each side): 11.3 um, 28 met2
  tracks (6 over the devices). The two buffer routes are now packed first onto the levels over
  the devices, side by side, so their lengths differ by the drop of one level (a 1.07 um tail
  matches them: 227.7 um each).
- **Row 1**: the sequencer's 449 transistors drawn as stacked gates (`retap/layout/stack.py`:
  pmos over the row's n-tap rail, nmos above on the same slots, one poly per input through both,
  a NAND's series node without a contact, a transmission gate's two gates contacted one above the
  other; the flip-flop is ten such pairs) in about 290 um of row, against about 815 um in the plain
  style; the pump's two further units, its follower and bias stay plain (long gates). 12 met2
  levels run over the stacked gates (a column climbs to one only where no nmos source pad stands
  above it), 10 in the channel: 10.0 um.
- **The filter**: the same 8,000 um2 (16.0 pF) as 16 plates of 22.36 um in one row (cells.core
  `FILTER_MAX_SIDE_UM`, 22.4 um), its met3 bottom plate from the line's top vss strap (capm
  keeps capm.5 from the strap's via2 stacks), between the two tap straps' met4, over the logic.

Signed off: Magic drc(full) 0, KLayout deck 0 (neither runs the antenna rules: issue 18), netgen
LVS unique match with pins and sizes, no property error, guard ring closed; Magic extraction
54,704 R and 24,860 C, supplies kept. The LEF of this core reads back against its GDS
(`tests/test_handover_lef.py`).

**What sets the area.** The filter: 8,000 um2 of plate in the 376 um between the tap straps
(the met4 that carries tap 0 and tap 32 up to their buffers) needs a band of 22.6 um above the
line's vss strap, and the line with its ring is 19.9 um below it: 458 x 42.5 um. The logic rows
need 21.7 um of that band (plus two 0.41 um ring sides), so they are not what sets it now. Reaching
18,000 um2 (39.3 um of height) needs both: plates over the line as well (a second band between
the strap's via2 row and the vdd strap, about 12 x 376 um, over the 32 active stages only, which
adds a uniform plate capacitance to the line's nodes that the core's lock bench would then
measure), and about 3 um less logic (row 0 carries nine nets shared with row 1 for its pump
units and sequencer pairs, a third of its tracks). Neither is built.

Lock bench on this core (`postlayout.lock_point`, pump idle, vctrl held, each corner on its
paired R/C extraction, `tstep` 50 ps with the fast options: the settings of
`tests/test_postlayout.py::test_extracted_core_lock_point`, run by a script of its own on commit
d1afc3a, one corner a worker (the script is not in the repository and its command is not
recorded; the figures were recorded in commit b8fb73c); headroom to the rails, which with the vi law are the working range:
the line passes both edges from vctrl = 0 to vdd, issue 28):

| corner (extraction) | fastest line (vctrl = vdd) | levels run (V: line delay, ns) | lock point, headroom | core current at the last level | wall |
|---|---|---|---|---|---|
| tt/nom/27 C (ngspice()) | 3.915 ns (122.4 ps a tap) | 1.800: 3.915; 0.655: 6.483 | 0.721 V, 0.40 | 0.90 mA | 550 s |
| ss/low/125 C (ngspice(hrhc)) | 5.998 ns (187.4 ps) | 1.620: 5.998; 0.877: 6.721; 1.341: 6.121 | 1.234 V, 0.24 | 0.92 mA | 611 s |
| ff/high/-40 C (ngspice(lrlc)) | 2.585 ns (80.8 ps) | 1.980: 2.585; 0.581: 6.520; 0.620: 5.400; 0.589: 6.247 | 0.589 V, 0.30 | 0.97 mA | 1174 s |

The line inside the core is slower at a given vctrl than the line alone (tt: 6.48 ns at the
line's own lock point, 3.7 % over T; the buffers on tap 0 and tap 32 and the core's supply path),
so the core locks higher than the line alone (tt 0.40 of vdd against 0.36, ss 0.76 against
0.54, ff 0.30 against 0.29); at ss, where Kvcdl is 2.6 ns/V, that costs headroom most: 0.24,
above the row's 0.10. At the level nearest T: tap DNL 0.024 / 0.034 / 0.015, sub-tap DNL
0.29 / 0.50 / 0.39 (code density DNL 0.29 / 0.50 / 0.39 LSB, INL 0.34 / 0.78 / 0.33 LSB) at tt /
ss / ff. The core draws 0.90 / 0.92 / 0.97 mA there (pump idle, sequencer running), under the
current row's 1.5 mA: with the tt figure now in CI the gate counts that row met for SKY130.
CI runs the typical corner (`test_extracted_core_lock_point[sky130-typical]`, with a
test that the headroom meets the row); ss and ff are its long form. The headroom row stays on
the unmet list for the line's libs.tech/ngspice cross-check at ss (issue 28).

## Runs behind the figures

Each figure names the test or command that made it and the commit that recorded it; where the
command was not recorded, the list says so. CI runs the SKY130 core's lock bench at typical
(issue 29) and none of this page's other lock benches (long form, `-m slow`); the SKY130 core's
sign-off and area tests run in CI.

- Reduction and node counts (65,069 R, 43,762 nodes to 9,267 R, 5,010 C, 4,445 nodes): the
  SKY130 core's Magic extraction reduced with supplies joined, recorded in commit 72a6935;
  command not recorded.
- Solver table: recorded in commit ddac3d0; `make bench-speed EXTRACTED=all` (commit 59c3304)
  runs this comparison, but the command of the recorded run was not recorded.
- The bias node's settling (58 ps of 6.2 ns) and the SG13G2 core's 1.6 kohm supply resistor:
  recorded in commits ddac3d0 and 212357b; run not recorded.
- "Findings" table: the extracted and wire-RC columns and the schematic lock point are the lock
  bench of `tests/test_postlayout.py` (`test_extracted_core_lock_point`, then in CI, and the
  long-form `test_schematic_core_lock_point`), recorded in commit ddac3d0; the "line alone" rows
  (SKY130 and the kpex-extracted SG13G2 line): recorded in commits ddac3d0 and 3ac0b67, run not
  recorded (issue 17 quotes the SG13G2 ss figures as measured on commit 372ee27).
- "Where the SKY130 delay goes" (one stage at 187 / 194 / 274 / 287 ps) and the stage-width
  table (x2, x3): recorded in commit ddac3d0; run not recorded. The folded core's 19,787 um2:
  its sign-off, recorded in commit b634b24.
- "The extracted cores at the short corners":
  `tests/test_postlayout.py::test_extracted_core_lock_point` in CI at the time, recorded in
  commit 569ffe8.
- "Issue 16": the layout's dimensions, the core's sign-off, DRC, LVS, area and R/C counts
  (`tests/test_core_sky130.py`, `tests/test_core_tile_layout.py`) and the lock bench table with
  the DNL and code-density figures at its levels (long-form
  `tests/test_postlayout.py::test_extracted_core_lock_point[sky130-typical]`, `[sky130-slow]`,
  `[sky130-fast]`, wall times as printed by the test), all recorded in commit 3aa7403; the line
  alone's lock points (0.47, 0.58 of vdd) are `tests/test_line_coverage.py`, commit 4f41f2f. The
  pruning figures (1.6x faster decks, 0.11 % on the tap delay) were measured with the change,
  commit 6508c4e (a comment in `retap/benches/postlayout.py`), run not recorded; the folded core
  with the sized line (20,468 um2): recorded in commit 3aa7403, run not recorded.
- "Issue 29": the area (19,466 um2, 458.0 x 42.5 um), the line's box inside its ring, the
  sign-off and the R/C counts: `python -m retap signoff --kit sky130 --block core` and
  `postlayout.signed_core` on commit d1afc3a (its message), the area read back by
  `tests/test_core_sky130.py::test_core_area_within_spec`; the row heights, track and level
  counts, route lengths and the band widths of "What sets the area" come from the same drawing,
  recorded in commit b8fb73c, run not recorded. The lock bench table with its DNL, code-density
  and current figures: the settings of
  `tests/test_postlayout.py::test_extracted_core_lock_point` run by a script of its own on commit
  d1afc3a (command not recorded), recorded in commit b8fb73c; the line alone's lock points it is
  compared with (0.36, 0.54, 0.29 of vdd) and Kvcdl 2.6 ns/V at ss are the control-law run
  (`python -m retap.benches.control_law` on 33e64a3 plus the tree committed as
  0c9fc4a..201cd7f, docs/line-layout.md).

## Reproduce

    python -m retap signoff --kit sky130 --block core          # layout, DRC, LVS, Magic R+C
    .venv/bin/python -m pytest -s -m slow tests/test_postlayout.py -k extracted   # levels at three corners, both kits
    .venv/bin/python -m pytest -s -m slow tests/test_postlayout.py -k schematic   # the schematic twin
    make bench-speed EXTRACTED=all
