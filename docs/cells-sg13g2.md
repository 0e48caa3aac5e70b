# SG13G2 delay cells at schematic level

> **Superseded figures (issue 3, 2026-12-16): they do not count.** Every figure on this page is at
> schematic level, from runs made before the gate held each figure to its level (commits 1a4612c
> and dd024c8), and meets no row: only figures after extraction do (`python -m retap gate`). The
> runs: `python -m retap characterize --kit sg13g2 --cell starved --corners full --seeds 40`,
> recorded in commit de52d35 (its 40-seed typical DNL with `--corners typical --seeds 40`, commit
> 3af5e6d); `--cell diff`, commit c9fbedf; `--cell regulated`, commit c8f6b85 (their shunt-retry
> decks, commit 754aea7); `python -m retap.benches.starved_sizing sg13g2 --full`, commit 5260aaf;
> the short-corner runs with `python -m retap check ... --only-measured`, commit 530c4ac; the
> drawn string's sub-taps by `tests/test_starved.py`, commit 5ca38cf (and SKY130's planted fault,
> 0.358 tap); the re-sizing's old-stage figures, the sign-off areas, SG13G2's planted-fault
> figures, the diff cell's waveforms and converter trial and the kpex-extracted line: no run
> recorded. Each ran on a working tree whose exact state was not recorded (the list under "Runs
> behind the figures" at the end says which figure each run made). The limits quoted are the
> table's before the tap and bin bands were restored (now 195.0..195.61 ps and 48.75..48.87 ps,
> commit 1a4612c), and the headroom is the lock point's distance to the rails, not to the working
> range the headroom row now uses. Figures from decks that ran with the runner's shunt retry (a 1
> Tohm resistor from every node to ground, after a failed operating point) are marked "shunt
> retry" where they appear.

Models: `cornerMOSlv.lib` mos_tt/ss/ff (mismatch: `mos_tt_mismatch`, per-instance `mm_ok=1`).
Corners run: the starved cell at all 45 corners (tt/ss/ff/sf/fs x 1.08/1.2/1.32 V x -40/27/125 C,
re-sized stage, uneven string) with 40 seeds at typical (35 came back: the deck of seeds 36..40
stopped on "timestep too small"); the regulated cell at all 45 corners too (figures recorded in
commit c8f6b85) and the diff cell (commit c9fbedf), 40 seeds at typical; four of their decks at
-40 C (regulated sweep at sf/low, diff lock at ss on all three supplies) stopped on "timestep too
small" and ran through once the runner retried them with a 1 Tohm shunt on every node. All of this
is at schematic level: after extraction (kpex) the starved line is 1.46x slower, and at
ss/low/125 C its fastest tap is 194 ps rising, 202 ps falling (docs/postlayout.md).
Sizes: the defaults in `retap/cells/{starved,diff,regulated}.py` (see the diff cell for why
they are unchanged there, and the starved cell's sizes comment for its issue-3 re-sizing).

Findings:
- Starved, 45 corners: 195.3 ps covered everywhere with >= 0.32 headroom (ss/low/-40C), line
  current <= 0.58 mA (ff/high/125C), tap DNL 0.034 tap (35 seeds); sub-taps within 0.3 sub except
  at ss/low/-40C (0.37 sub): the string split was derived at the short corners, and the cold slow
  corner bends the stage's edge further (open). Seed-to-seed the whole
  line's delay moves by a few % (the bias branch's mismatch shifts every starver at once);
  the loop re-locks that, and the DNL is taken against each seed's own mean.
- Starved re-sizing (issue 3): with starvers of L 0.3 um the fastest stage at ss/1.08 V/125 C
  was 168.6 ps, slower than 0.75 T/32 = 146.5 ps, so a 0.75 T period step could not relock,
  and with pull-up and pull-down currents balanced any one starver halved moved its edge by only
  0.27-0.31 tap. Now: starvers and bias mirror at L 0.13 um, bias NMOS and PMOS 1.0 um so the
  pull-ups carry twice the pull-downs' current and the NMOS starvers set both tap edges. Fastest
  stage 136.9 ps at ss/low/125C (142.0 ps at ss/low/-40C, the slowest of the corners; 4-tap sweep,
  `python -m retap.benches.starved_sizing sg13g2 --full`), 195.3 ps covered with >= 0.31 headroom
  at every corner (the 45-corner run above; at fs/low/-40C ngspice warns "singular matrix" on an
  rppd body node and clears it by gmin stepping, which the runner now accepts). The old sizes and the alternatives tried are in that comment. Layout
  with these sizes signed off (DRC 0, LVS match): line32 7,090 um2, core 18,664 um2 (its logic
  rows now 95 um long: the narrower line leaves the vctrl island under the plate only so).
- Planted fault (starving device of stage 10 halved, typical, 8 seeds, both edges): MNS2 (the
  NMOS starver of the second inverter, falling tap edge) gives 0.399 tap, caught with margin
  (the same device as on SKY130, 0.358 there); MNS1 0.510 (rising edge), MPS1 0.195 and MPS2
  0.197: the pull-ups no longer set the edge. With a 0.5 um bias PMOS/NMOS pair ngspice found no
  operating point for one of 16 seed-and-fault draws, hence 1.0 um.
- Diff: at 45 corners it covers 195.3 ps with >= 0.35 headroom (ff/high/125 C), current <= 0.73 mA,
  but its tap DNL fails: 0.843 tap rms over 40 seeds at typical (the short-corner run had 1.01
  over 20 seeds). Waveforms of
  seed 1: the differential zero crossings are even (~220 ps apart, +-10 %), but the
  diff-to-single-ended converter's output lags them by 1.16-1.65 ns and that lag varies from tap
  to tap, so the taps come out of order. Faster converter devices (PMOS 0.6/0.13, NMOS
  0.4/0.13 um) gave 1.29 tap (4 seeds); a 4x tap inverter broke the taps altogether. The
  converter needs another circuit, not other sizes: open.
- Regulated: at 45 corners 195.3 ps is out of its range at ff/nom/125 C, ff/high/27 C and
  ff/high/125 C (its slowest line is still too fast), headroom >= 0.14 elsewhere (sf/high/125 C),
  current <= 1.12 mA, tap DNL 0.068 tap (40 seeds); and its drawn line (35,958 um2) alone is
  over the 0.02 mm2 core.
- Sub-taps: the equal string bunched, 111.2 / 50.4 / 23.9 / 9.7 ps at tt (32-tap line). The
  default splits it 11.8 / 10.8 / 17.7 / 59.6 % (`interp.WEIGHTED`: R0..R3 = 3.79 / 3.46 / 5.67 /
  19.07 um at w 0.5, from `python -m retap.benches.interp_sizing sg13g2 CHAR.json` on the stage
  with 0.13 um starvers, where the SKY130 split gave 0.34 sub at ff), and the layouts draw it:
  47.5/50.7/48.7/48.4 ps (worst 0.04 sub) at tt, 53.4/49.0/45.8/47.0 (0.10) at ss,
  44.2/52.8/51.0/47.3 (0.11) at ff (32-tap line at lock, `tests/test_starved.py`).

## Method

How these figures were made (schematic level, ngspice 45, one thread a deck, machine shared
with other jobs, `RETAP_WORKERS=2`):

    python -m retap characterize --kit KIT --cell CELL --corners short --seeds 40
    python -m retap check build/KIT/cells/CELL/char.json --only-measured
    python -m retap.benches.cells_summary KIT        # this page's tables -> build/KIT/cells/summary.md

`--corners full` (45 corners) is the same command; see "Not done" below. Per corner: delay vs
vctrl on a 4-tap line (32-tap for the regulated cell, whose regulator carries the line), lock
vctrl by two Newton steps on the 32-tap line, then at the lock: Kvcdl (+-10 mV), supply
sensitivity (+-10 mV of vdd), current over one period at 160 MHz (line, interpolator, sub-tap
buffers), sub-taps. Tap DNL: 40 seeds at typical on the kit's mismatch models, after re-locking
on those models (two seeds' mean line delay, one Newton step), both tap edges measured
(`retap/benches/linebench.py`), worst tap's rms over seeds, worse edge.

Limits read from `retap/spec/table.csv`: headroom >= 0.10 of the control range each side
(measured here as lock vctrl / vdd and 1 - that), tap DNL <= 0.3 tap, core current <= 1.5 mA
of which the line may take 1.38 mA (1.5 mA less 1.2 x the 0.1 mA share of detector, pump and
start-up that `tests/test_loop_current.py` holds). Filter and pump: `retap.loop.design` with the
study's rule (largest Icp whose jitter-limited MiM fits 8000 um2, at the cell's worst Kvcdl;
`python -m retap filter --kit KIT --kvcdl KV --filter-area-um2 8000`). Core area: the cell's
32-tap line box plus the rest of the drawn core (see each row).

`bin_width` rows of `retap check` are the open-loop line at the Newton lock point, so the
residual of that lock (a few tenths of a ps a tap) can push them just outside the 48.74..48.90 ps
band; in the loop the detector removes it.

`python -m retap check ... --only-measured` on the short-corner runs (commit 530c4ac; the
check of the 45-corner runs is not recorded here): SKY130 starved PASS (7 rows), diff
FAIL (tap_dnl_rms 2.175), regulated FAIL only on bin_width (48.73 tt, 48.69 ff: the Newton
residual); SG13G2 starved PASS (7 rows), diff FAIL (tap_dnl_rms 1.008; bin_width 48.91 tt,
48.92 ss), regulated FAIL only on bin_width (48.95 ff).

## Figures (worst over the corners run, with the corner)

Interpolator sizes (um): rw 0.5, rl 8, rls None, rl0 0, wbn 0.3, wbp 0.6, lb 0.13, wdn 0, wdp 1, ld 0.13, wdsn 0.75, wdsp 1.5, lds 0.3
(R = 4160 ohm each).

### starved

Sizes (um): wn 1.2, ln 0.13, wp 2.4, lp 0.13, wns 4, lns 0.13, wps 8, lps 0.13, wnb 1, lnb 0.13, wpb 1, lpb 0.13

| figure | value (corner) |
|---|---|
| corners characterised | 45 (195.3 ps covered at all: True) |
| lock-point vctrl | 0.467 .. 0.739 V |
| Kvcdl of the 32-tap line | 19.8 .. 57.8 ns/V (max at ff_high_-40C) |
| worst headroom (fraction of vdd, >= 0.10) | 0.316 (ss_low_-40C) |
| worst line current (line + interpolator + sub-tap buffers, 160 MHz) | 0.578 mA (ff_high_125C) |
| supply sensitivity, worst (per stage) | -0.409 ps/mV (ss_low_-40C) |
| tap DNL tt_nom_27C (35 seeds, worst tap rms, both edges; <= 0.3) | 0.034 tap (tap 22, rise edge; rise 0.0336, fall 0.033); vctrl 0.59692 V on the mismatch models |
| tap DNL tt_nom_27C, all 40 seeds (a later run, recorded in commit 3af5e6d: the deck of seeds 36..40 ran with the runner's shunt retry; `--corners typical --seeds 40`, 640 s) | 0.033 tap (shunt retry) |
| sub-taps within a tap at typical (target 4 x 48.8 ps) | 46.7 / 50.6 / 49.6 / 48.4 ps |
| loop: Icp (fits 8000 um2 of MiM at worst Kvcdl), acquisition pump | 8.3 nA, 124x (acquisition pump 124x Icp from start-up) |
| loop: filter | 12.00 pF (2 x 63.25 um cap_cmim), Jpp 1.00 ps, lock 9.9 us |
| core area estimate (<= 0.02 mm2) | 0.0187 mm2 = line 7090 um2 (generator box) + the rest of the drawn core 11574 um2 (detector, pump, start-up, 8000 um2 filter, ring) |

Failed points: tt_nom_27C seeds 36..40: Error: Transient op failed, timestep too small

Reproduce: `python -m retap characterize --kit sg13g2 --cell starved --corners full --seeds 40` (wall 3757.2 s here).

### diff

Sizes (um): w_pair 0.5, l_pair 0.13, w_tail 0.5, l_tail 0.5, w_load 0.5, l_load 0.3, w_amp 0.3, l_amp 2, w_ampp 0.6, l_ampp 1, w_convp 0.3, l_convp 0.25, w_convn 0.3, l_convn 0.3, w_invn 0.3, w_invp 0.6, l_inv 0.13

| figure | value (corner) |
|---|---|
| corners characterised | 45 (195.3 ps covered at all: True) |
| lock-point vctrl | 0.397 .. 0.854 V |
| Kvcdl of the 32-tap line | 25.9 .. 46.5 ns/V (max at ff_nom_-40C) |
| worst headroom (fraction of vdd, >= 0.10) | 0.353 (ff_high_125C) |
| worst line current (line + interpolator + sub-tap buffers, 160 MHz) | 0.725 mA (ff_high_125C) |
| supply sensitivity, worst (per stage) | -1.461 ps/mV (ff_nom_-40C) |
| tap DNL tt_nom_27C (40 seeds, worst tap rms, both edges; <= 0.3) | 0.843 tap (tap 30, rise edge; rise 0.843, fall 0.741); vctrl 0.59884 V on the mismatch models |
| sub-taps within a tap at typical (target 4 x 48.8 ps) | 37.4 / 31.8 / 42.6 / 83.9 ps |
| loop: Icp (fits 8000 um2 of MiM at worst Kvcdl), acquisition pump | 10.3 nA, 100x (acquisition pump 100x Icp from start-up) |
| loop: filter | 12.00 pF (2 x 63.25 um cap_cmim), Jpp 1.00 ps, lock 9.9 us |
| core area estimate (<= 0.02 mm2) | 0.0362 mm2 = line 24580 um2 (generator box (row pairs)) + the rest of the drawn core 11574 um2 (detector, pump, start-up, 8000 um2 filter, ring) |

Reproduce: `python -m retap characterize --kit sg13g2 --cell diff --corners full --seeds 40` (7277.3 s here, 3 workers; the three ss/-40 C lock decks then converged with the runner's shunt retry, 580 s: those corners' figures are shunt retry; no worst row above names them, but the lock-point vctrl and Kvcdl ranges include them).

### regulated

Sizes (um): w_n 0.6, w_p 1.2, l_inv 0.13, w_f 12, l_f 0.5, w_fb 1, l_fb 1, w_sink 1, l_sink 1, w_rb 0.5, l_rb 140, w_bn 1, l_bn 1, w_pass 8, l_pass 0.13, m_bleed 3, w_cap 10, l_cap 10, m_cap 4

| figure | value (corner) |
|---|---|
| corners characterised | 45 (195.3 ps covered at all: False; missing ff_nom_125C, ff_high_27C, ff_high_125C) |
| lock-point vctrl | 0.179 .. 0.566 V |
| Kvcdl of the 32-tap line | 0.753 .. 28.6 ns/V (max at ff_low_-40C) |
| worst headroom (fraction of vdd, >= 0.10) | 0.136 (sf_high_125C) |
| worst line current (line + interpolator + sub-tap buffers, 160 MHz) | 1.123 mA (sf_high_125C) |
| supply sensitivity, worst (per stage) | -0.621 ps/mV (sf_high_125C) |
| tap DNL tt_nom_27C (40 seeds, worst tap rms, both edges; <= 0.3) | 0.068 tap (tap 6, rise edge; rise 0.0683, fall 0.0671); vctrl 0.4641 V on the mismatch models |
| sub-taps within a tap at typical (target 4 x 48.8 ps) | 74.5 / 44.6 / 35.3 / 40.8 ps |
| loop: Icp (fits 8000 um2 of MiM at worst Kvcdl), acquisition pump | 16.8 nA, 82x (acquisition pump 82x Icp from start-up) |
| loop: filter | 12.00 pF (2 x 63.25 um cap_cmim), Jpp 1.00 ps, lock 9.9 us |
| core area estimate (<= 0.02 mm2) | 0.0475 mm2 = line 35958 um2 (generator box (row pairs)) + the rest of the drawn core 11574 um2 (detector, pump, start-up, 8000 um2 filter, ring) |

Failed points: ff_nom_125C: 195.3 ps/tap not inside the swept vctrl range; ff_high_27C: 195.3 ps/tap not inside the swept vctrl range; ff_high_125C: 195.3 ps/tap not inside the swept vctrl range

Reproduce: `python -m retap characterize --kit sg13g2 --cell regulated --corners full --seeds 40` (8765.6 s here, 3 workers; sf/low/-40 C then converged with the runner's shunt retry, 562 s: that corner's figures are shunt retry; no worst row above names it, but the lock-point vctrl and Kvcdl ranges include it).

## Not done (and why)

- The starved cell's 45-corner run predates the runner's shunt retry (35 of 40 seeds there); the
  40-seed typical run since gives 0.033 tap (shunt retry on seeds 36..40).
- Monte Carlo at typical only (the table's tap_dnl_rms row is read at tt; `mc_corners=` adds
  others).
- Lock precision: the open-loop lock is two Newton steps; `bin_width` rows can sit a few
  hundredths of a ps outside their band (see above).

## Runs behind the figures

The commit named is the one that recorded the figures on this page; each run was made on a
working tree whose exact state was not recorded. `RETAP_WORKERS=2` unless said.

- starved, every "Figures" row and the first finding: `python -m retap characterize --kit
  sg13g2 --cell starved --corners full --seeds 40` (wall 3757.2 s), then
  `python -m retap.benches.cells_summary sg13g2`; recorded in commit de52d35. The 40-seed typical DNL (0.033 tap, shunt retry): the
  same command with `--corners typical --seeds 40` (640 s), recorded in commit 3af5e6d.
- diff, its "Figures" rows and findings: the same command with `--cell diff` (7277.3 s, 3
  workers), recorded in commit c9fbedf; its three ss/-40 C lock decks again with the shunt
  retry (580 s), recorded in commit 754aea7.
- regulated, its "Figures" rows and findings: `--cell regulated` (8765.6 s, 3 workers), recorded
  in commit c8f6b85; its sf/low/-40 C decks again with the shunt retry (562 s), recorded in
  commit 754aea7.
- Re-sizing (issue 3): the old stage's fastest stage at ss/low/125 C (168.6 ps) and its faults
  (0.27-0.31 tap): recorded in commit 5ca38cf, run not recorded. The new stage's fastest
  (136.9 ps; 142.0 ps at ss/low/-40 C): `python -m retap.benches.starved_sizing sg13g2 --full`
  (4-tap sweep), recorded in commit 5260aaf. The sign-off areas (line32 7,090 um2, core
  18,664 um2): recorded in commits 5ca38cf and 5260aaf, command not recorded.
- Planted fault (MNS2 0.399, MNS1 0.510, MPS1 0.195, MPS2 0.197 tap, 8 seeds; the failed
  operating point with the 0.5 um bias pair): recorded in commit 5260aaf, command not recorded;
  SKY130's 0.358 tap: CI's `tests/test_starved.py`, recorded in commit 5ca38cf.
- `retap check` verdicts, the diff cell's short-corner DNL (1.01 over 20 seeds), its waveforms
  (1.16-1.65 ns converter lag) and the faster-converter trial (1.29 tap, 4 seeds): recorded in
  commit 530c4ac; the characterisation and check commands as in "Method", the waveform and trial
  runs not recorded.
- Sub-taps: the equal string (111.2 / 50.4 / 23.9 / 9.7 ps) from the short-corner run of commit
  530c4ac; the split from `python -m retap.benches.interp_sizing sg13g2 CHAR.json` and the drawn
  string at tt / ss / ff (47.5 / 50.7 / 48.7 / 48.4 ps and the rest, `tests/test_starved.py`),
  recorded in commit 5ca38cf.
- The kpex-extracted line (1.46x slower; 194 / 202 ps at ss/low/125 C): docs/postlayout.md,
  recorded in commits ddac3d0 and 3ac0b67, run not recorded.
