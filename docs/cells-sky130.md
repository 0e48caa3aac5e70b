# SKY130 delay cells at schematic level

> **Superseded figures (issue 3, 2026-12-16): they do not count.** Every figure on this page is at
> schematic level, from runs made before the gate held each figure to its level (commits 1a4612c
> and dd024c8), and meets no row: only figures after extraction do (`python -m retap gate`). The
> runs: `python -m retap characterize --kit sky130 --cell starved --corners full --seeds 40` and
> the same with `--cell diff`, recorded in commit 36d9207; `--cell regulated`, recorded in commit
> 304f158; the short-corner runs (`--corners short --seeds 40`) with `python -m retap check ...
> --only-measured` and the planted fault by `tests/test_starved.py`, recorded in commit 530c4ac;
> the drawn string's sub-taps by `tests/test_starved.py`, recorded in commit b634b24. Each ran on
> a working tree whose exact state was not recorded (the list under "Runs behind the figures" at
> the end says which figure each run made). The starved stage and the interpolator string were
> re-sized against the extracted load in issue 16 (commit 7d7ab97: starvers at L 0.15, 6.5 / 9 um;
> switches 2 / 4 um; rls 1.06 / 1.70 / 2.48 / 14.76 um), so the sizes listed below with each cell
> are the ones these runs used, no longer the defaults. The limits quoted are the table's before
> the tap and bin bands were restored (now 195.0..195.61 ps and 48.75..48.87 ps, commit 1a4612c),
> and the headroom is the lock point's distance to the rails, not to the working range the
> headroom row now uses.

Models: `libs.tech/combined/sky130.lib.spice` sections tt/ss/ff/sf/fs (mismatch: `*_mm`). Corners
run: starved and diff at all 45 corners (tt/ss/ff/sf/fs x 1.62/1.8/1.98 V x -40/27/125 C, uneven
interpolator string; figures recorded in commit 36d9207); regulated too (figures recorded in
commit 304f158). 40 Monte Carlo seeds at typical. Sizes: the defaults of the time in
`retap/cells/{starved,diff,regulated}.py`, unchanged by this study: starved and diff cover
195.3 ps with the 10 % headroom at every corner and every line stays inside its 1.38 mA; the
diff cell's DNL failure is not a sizing matter (below); the regulated line misses 195.3 ps at 5 of the 45 corners (below). All of this is at
schematic level: after extraction the SKY130 starved core as then drawn could not lock, and
issue 16 re-sized and redrew the line (docs/postlayout.md, docs/line-layout.md).

Findings:
- Starved, 45 corners: 195.3 ps covered everywhere with >= 0.35 of the control range left
  (ss/low/-40 C), line current <= 0.67 mA (ff/high/125 C), sub-taps <= 0.26 sub (fs/low/-40 C),
  tap DNL 0.031 tap (39 of 40 seeds; one seed's deck lost an edge).
- Regulated, 45 corners: 195.3 ps is out of its range at 5 corners (tt/ff/fs at high supply and
  125 C: slowest line 193.0 ps at tt_high_125C; ss/low/-40 C: fastest 197.1 ps); elsewhere headroom
  >= 0.21 (ff/high/-40 C), line current <= 1.05 mA (sf/high/125 C), sub-taps <= 0.71 sub
  (fs/low/27 C), tap DNL 0.227 tap over 40 seeds.
- Diff, 45 corners: covers 195.3 ps with >= 0.15 headroom (sf/low/-40 C) and <= 1.05 mA
  (ff/high/125 C), but its tap DNL fails: 2.18 tap
  rms over 40 seeds. As on SG13G2 (waveforms in docs/cells-sg13g2.md), the differential
  crossings are even but the diff-to-single-ended tap converter lags them by over a nanosecond,
  by an amount that mismatch scatters from tap to tap. The converter needs another circuit.
- Only the starved line fitted the 0.02 mm2 core with the then drawn rest of the core; the diff
  line (converters at every tap) and the regulated line (its decoupling and bias resistor) do
  not. The core redrawn in issue 16 is 23,252 um2 (docs/postlayout.md).
- Planted fault (one starving device of stage 10 halved, typical, 4 seeds): the NMOS starver of
  the second inverter (MNS2) sets the *falling* tap edge; a rising-edge-only DNL saw 0.040 tap,
  both edges see 0.392 tap on the falling edge of tap 10 (clean line 0.040): caught. The
  first inverter's starvers move their edge by only 0.22-0.26 tap (MNS1 +44 ps rising, MPS1
  +36 ps falling, one seed): it drives one gate and carries about a quarter of the stage delay,
  so that fault stays within the 0.3 tap limit (`tests/test_starved.py`).
- Sub-taps: the equal string bunched, 101.9 / 51.2 / 27.8 / 14.3 ps at tt (32-tap line). The
  default now splits the same string 9.6 / 11.1 / 23.2 / 56.1 % (`interp.WEIGHTED`: R0..R3 =
  1.92 / 2.22 / 4.64 / 11.22 um at W 0.35), and the layouts draw it: 51.9/50.9/44.2/48.3 ps
  (worst 0.10 sub) at tt, 55.7/52.4/45.5/41.7 (0.15) at ss, 51.2/50.1/43.3/50.7 (0.13) at ff
  (32-tap line at lock, `tests/test_starved.py`).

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

Interpolator sizes (um): rw 0.35, rl 5, rls (1.92, 2.22, 4.64, 11.22), rl0 0, wbn 0.42, wbp 0.84, lb 0.15, wdn 0, wdp 1, ld 0.15, wdsn 0.75, wdsp 1.5, lds 0.3
(R = 4643 ohm each).

### starved

Sizes (um): wn 1, ln 0.15, wp 2, lp 0.15, wns 3, lns 0.3, wps 6, lps 0.3, wnb 0.75, lnb 0.3, wpb 1.5, lpb 0.3

| figure | value (corner) |
|---|---|
| corners characterised | 45 (195.3 ps covered at all: True) |
| lock-point vctrl | 0.851 .. 1.049 V |
| Kvcdl of the 32-tap line | 10.6 .. 45.7 ns/V (max at ff_high_-40C) |
| worst headroom (fraction of vdd, >= 0.10) | 0.352 (ss_low_-40C) |
| worst line current (line + interpolator + sub-tap buffers, 160 MHz) | 0.670 mA (ff_high_125C) |
| supply sensitivity, worst (per stage) | -0.346 ps/mV (ss_low_-40C) |
| tap DNL tt_nom_27C (39 seeds, worst tap rms, both edges; <= 0.3) | 0.031 tap (tap 0, rise edge; rise 0.031, fall 0.021); vctrl 0.91494 V on the mismatch models |
| sub-taps within a tap at typical (target 4 x 48.8 ps) | 51.9 / 50.9 / 44.2 / 48.3 ps |
| loop: Icp (fits 8000 um2 of MiM at worst Kvcdl), acquisition pump | 14 nA, 129x (acquisition pump 129x Icp from start-up) |
| loop: filter | 16.01 pF (9 x 29.82 um sky130_fd_pr__cap_mim_m3_1), Jpp 1.00 ps, lock 10.0 us |
| core area estimate (<= 0.02 mm2) | 0.0198 mm2 = line 7797 um2 (generator box) + the rest of the drawn core 11990 um2 (detector, pump, start-up, 8000 um2 filter, ring) |

Reproduce: `python -m retap characterize --kit sky130 --cell starved --corners full --seeds 40` (wall 5220.3 s here).

### diff

Sizes (um): w_pair 0.6, l_pair 0.15, w_tail 0.6, l_tail 0.5, w_load 0.6, l_load 0.3, w_amp 0.42, l_amp 2, w_ampp 0.84, l_ampp 1, w_convp 0.42, l_convp 0.35, w_convn 0.42, l_convn 0.3, w_invn 0.42, w_invp 0.84, l_inv 0.15

| figure | value (corner) |
|---|---|
| corners characterised | 45 (195.3 ps covered at all: True) |
| lock-point vctrl | 0.246 .. 1.116 V |
| Kvcdl of the 32-tap line | 25.3 .. 36.4 ns/V (max at ff_high_-40C) |
| worst headroom (fraction of vdd, >= 0.10) | 0.152 (sf_low_-40C) |
| worst line current (line + interpolator + sub-tap buffers, 160 MHz) | 1.048 mA (ff_high_125C) |
| supply sensitivity, worst (per stage) | -1.143 ps/mV (ff_high_-40C) |
| tap DNL tt_nom_27C (40 seeds, worst tap rms, both edges; <= 0.3) | 2.175 tap (tap 12, rise edge; rise 2.1755, fall 1.022); vctrl 0.62729 V on the mismatch models |
| sub-taps within a tap at typical (target 4 x 48.8 ps) | 36.7 / 36.4 / 51.8 / 70.5 ps |
| loop: Icp (fits 8000 um2 of MiM at worst Kvcdl), acquisition pump | 17.6 nA, 102x (acquisition pump 102x Icp from start-up) |
| loop: filter | 16.01 pF (9 x 29.82 um sky130_fd_pr__cap_mim_m3_1), Jpp 1.00 ps, lock 10.0 us |
| core area estimate (<= 0.02 mm2) | 0.0232 mm2 = line 11245 um2 (generator box) + the rest of the drawn core 11990 um2 (detector, pump, start-up, 8000 um2 filter, ring) |

Reproduce: `python -m retap characterize --kit sky130 --cell diff --corners full --seeds 40` (wall 6707.7 s here).

### regulated

Sizes (um): w_n 0.42, w_p 0.84, l_inv 0.15, w_f 40, l_f 0.5, w_fb 0.42, l_fb 4, w_sink 1, l_sink 1, w_rb 0.35, l_rb 120, w_bn 1, l_bn 1, w_pass 8, l_pass 0.15, m_bleed 2, w_cap 10, l_cap 10, m_cap 4

| figure | value (corner) |
|---|---|
| corners characterised | 45 (195.3 ps covered at all: False; missing tt_high_125C, ss_low_-40C, ff_nom_125C, ff_high_125C, fs_high_125C) |
| lock-point vctrl | 0.425 .. 0.879 V |
| Kvcdl of the 32-tap line | 7.4 .. 22.7 ns/V (max at ss_low_27C) |
| worst headroom (fraction of vdd, >= 0.10) | 0.214 (ff_high_-40C) |
| worst line current (line + interpolator + sub-tap buffers, 160 MHz) | 1.050 mA (sf_high_125C) |
| supply sensitivity, worst (per stage) | 0.249 ps/mV (ss_low_27C) |
| tap DNL tt_nom_27C (40 seeds, worst tap rms, both edges; <= 0.3) | 0.227 tap (tap 28, rise edge; rise 0.2274, fall 0.1025); vctrl 0.63453 V on the mismatch models |
| sub-taps within a tap at typical (target 4 x 48.8 ps) | 65.3 / 43.9 / 39.8 / 45.9 ps |
| loop: Icp (fits 8000 um2 of MiM at worst Kvcdl), acquisition pump | 28.2 nA, 89x (acquisition pump 89x Icp from start-up) |
| loop: filter | 16.01 pF (9 x 29.82 um sky130_fd_pr__cap_mim_m3_1), Jpp 1.00 ps, lock 9.9 us |
| core area estimate (<= 0.02 mm2) | 0.0286 mm2 = line 16656 um2 (generator box) + the rest of the drawn core 11990 um2 (detector, pump, start-up, 8000 um2 filter, ring) |

Failed points: tt_high_125C: 195.3 ps/tap not inside the swept vctrl range; ss_low_-40C: 195.3 ps/tap not inside the swept vctrl range; ff_nom_125C: 195.3 ps/tap not inside the swept vctrl range; ff_high_125C: 195.3 ps/tap not inside the swept vctrl range; fs_high_125C: 195.3 ps/tap not inside the swept vctrl range

Reproduce: `python -m retap characterize --kit sky130 --cell regulated --corners full --seeds 40` (wall 7800.9 s here, 3 workers).

## Not done (and why)

- The regulated cell's narrow range: at 125 C with a high supply (tt, ff, fs) its slowest line is
  faster than 195.3 ps (tt_high_125C: the delay flattens at 193.0 ps for vctrl below 0.5 V: the
  regulator's output does not come down far enough), and at ss/low/-40 C its fastest is 197.1 ps.
  Not re-sized: the cell already fails the core area.
- The starved line's fastest stage at ss/low/-40 C and ss/low/27 C is 157.4 / 149.1 ps (slower
  than 0.75 T/32 = 146.5 ps), so a 0.75 T period step cannot relock there.
- The Monte Carlo lock point sits off 195.3 ps (mean tap 212 ps starved, 179 ps diff, on the
  mismatch models after the one Newton step); the DNL is relative to the mean tap, so it moves
  by that ratio at most, but the re-lock step needs a second iteration.
- Monte Carlo at typical only (the table's tap_dnl_rms row is read at tt; `mc_corners=` adds
  others).
- Lock precision: the open-loop lock is two Newton steps; `bin_width` rows can sit a few
  hundredths of a ps outside their band (see above).

## Runs behind the figures

The commit named is the one that recorded the figures on this page; each run was made on a
working tree whose exact state was not recorded. `RETAP_WORKERS=2` unless said.

- starved, every "Figures" row and the first finding: `python -m retap characterize --kit
  sky130 --cell starved --corners full --seeds 40` (wall 5220.3 s), then
  `python -m retap.benches.cells_summary sky130`; recorded in commit 36d9207. The fastest stage
  at ss/low/-40 C and ss/low/27 C (157.4 / 149.1 ps) and the Monte Carlo mean tap (212 ps) come
  from the same run.
- diff, its "Figures" rows and findings: the same command with `--cell diff` (wall 6707.7 s);
  recorded in commit 36d9207 (mean tap 179 ps from the same run).
- regulated, its "Figures" rows and findings: the same command with `--cell regulated` (wall
  7800.9 s, 3 workers); recorded in commit 304f158.
- `retap check` verdicts and the equal string's sub-taps (101.9 / 51.2 / 27.8 / 14.3 ps):
  `python -m retap characterize --kit sky130 --cell CELL --corners short --seeds 40` and
  `python -m retap check build/sky130/cells/CELL/char.json --only-measured`; recorded in commit
  530c4ac.
- Planted fault (0.392 tap; 0.040 clean and rising-edge-only; MNS1 / MPS1 +44 / +36 ps,
  0.22-0.26 tap): `tests/test_starved.py`, recorded in commit 530c4ac.
- Sub-taps with the drawn uneven string at tt / ss / ff (51.9 / 50.9 / 44.2 / 48.3 ps and the
  rest): `tests/test_starved.py` on the 32-tap line at lock, recorded in commit b634b24.
