# ubs_mberec_1: glitch-free MBE recoder (issue 7), schematic stage

Run folder: `build/runs/recoder/stage/ubs_mberec_1/` (not in `cells/`). Deliverables: `ubs_mberec_1.cdl` (hand-written),
`cell.yaml`, this README. Benches in `bench/`, their runs in `runs/`, `swing_runs/`. Everything here is schematic
level (the kit's schematic models, no layout parasitics): expect the extracted cell to read slower and the spread
to move (the spread moves with buffer sizes, so it will move with wire load too).

Function (Table 1 of Chow & Wey): NEG = Y2I1, X1 = Y2I ^ Y2IM1, X2P = !X1, ZP = !(Y2I1 ^ Y2I).
All 8 rows of Table 1 were checked: every walk step ends with every output within 5 % of its rail at typ, slow and
fast (spread bench, `levels_ok`), and in the swing walks below.

## The circuit, stage by stage (28 transistors, all sg13_lv, L = 0.13 um)

| stage | devices | what it does |
|---|---|---|
| block A, 6T on (Y2I, Y2IM1) | MPAA MPBA (PMOS passes) + MNRA (restoring pull-down, gate xna) -> xa; MNAA MNBA (NMOS passes) + MPRA (restoring pull-up, gate xa) -> xna | xa = Y2I^Y2IM1, xna = its complement: ubs_xor2c_1's topology, internal |
| block B, 6T on (Y2I1, Y2I) | MPAB MPBB MNRB -> xb; MNAB MNBB MPRB -> xnb | xb = Y2I1^Y2I, xnb = its complement |
| X1 buffer | x1b = INV(xa), high threshold (P 0.8 / N 0.2); X1 = INV(x1b) (P 1.23 / N 1.7) | X1 = xa |
| X2P buffer | x2b = INV(xna), low threshold (P 0.15 / N 0.65); X2P = INV(x2b) (P 2.24 / N 1.02) | X2P = xna |
| ZP buffer | zb = INV(xnb), low threshold (P 0.15 / N 0.85); ZP = INV(zb) (P 2.24 / N 0.85) | ZP = xnb |
| NEG path | na = INV(Y2I1) (P 0.31 / N 0.4); NEG = INV(na) (P 2.0 / N 1.32) | NEG = Y2I1, delayed to arrive with the others |

Count: 2 x 6 (blocks) + 3 x 4 (buffers) + 4 (NEG) = 28. Of block B only xnb drives a buffer; xb is internal.
Restoring devices of both blocks: pull-down NR 0.62 um, pull-up PR 0.9 um (ubs_xor2c_1: 0.62 / 1.0).

Why this shape. A 6T block's change to 1 is fast on both nodes (a PMOS pass brings a clean 1 to x, an NMOS pass a
clean 0 to xn). Its change to 0 is not: when an input falls, x falls through a PMOS pass only to about |Vtp|
(0.55-0.6 V measured at typ, body effect included) and xn rises only through the restoring PMOS gated by that
degraded x; when an input rises, xn rises through an NMOS pass only to about VDD-Vtn and x falls only through the
restoring NMOS gated by that degraded xn. At 1.2 V the degraded levels sit near VDD/2, so the change to 0 is the
restoring loop's regeneration: 240-290 ps at typ against 70-140 ps for the change to 1 (measured on xa, xna with
a probe; runs/v2p). Each buffer therefore:
- first stage skewed so the fast edge is slowed (the weak device of the first stage carries it) and the slow edge is
  caught early (high threshold on xa, whose slow edge is its fall; low threshold on xna and xnb, whose slow edge is
  their rise);
- second stage sized for the row load, with its own P/N ratio as a second skew knob.
Restoring devices: a larger pull-up and smaller pull-down (PR 1.4, NR 0.75) gave the best spread on the schematic
(44.8 ps typ, 109.6 slow, 76.6 fast: runs/ubs_mberec_1_PR1.4_NR0.75_fails_inv1.cdl, runs/opt_D) but FAILS the
project's swing check: with sg13g2_inv_1 drivers the blocks stick (e.g. 000->010 at every corner, 148 stuck steps at
fast), because Y2I drives the passes of both blocks, so each block sees half a driver. PR 1.0 / NR 0.62 (xor2c's)
still stuck at fast with inv_1 (12 steps); PR 0.9 or 0.8 with NR 0.62 or 0.5 passed the inv_1 screen at fast
(runs/qs_*). The final cell uses PR 0.9 / NR 0.62 and re-tuned buffers: it passes, at the cost of spread.
Larger restorers still (PR 1.8-2.2, NR 1.2) stick even with inv_2 (runs/r1, r2).

Sizes: a coordinate search (bench/opt.py, logs in runs/opt_*/log.jsonl) of the buffer and NEG sizes and the four
restoring widths, minimizing max(typ spread, slow spread / 2) plus the mean of the six worst transitions and a
penalty on typ arrivals over 420 ps, from a hand start; the 6T pass devices kept as ubs_xor2c_1's (P 1.0, N 0.85).
The last search (runs/opt_E, restorers fixed at 0.9 / 0.62) ran only one partial round for lack of time: the
buffer sizes are not converged for these restorers, and another round or two should lower the spread.

Layout notes (3.78 um cell, one PMOS strip, NMOS strips): devices over 1.12 um (P) or 0.85 um (N) are two fingers in
the CDL (ng=2, w total): MPX1 (2 x 0.615), MNX1 (2 x 0.85), MPX2P (2 x 1.12), MNX2P (2 x 0.51), MPZP (2 x 1.12), MPNEG (2 x 1.0),
MNNEG (2 x 0.66). Every other device is one finger within the
strip limits. Three 0.15 um devices (the weak halves of the skewed first stages) are the kit's minimum width.

## Row load used (per output)

- X1, X2P, ZP: nine ubs_mbedec_1 inputs at 4 fF each (its Liberty: 3.8-4.0 fF) = 36 fF, plus wire 0.2 fF/um x
  9 x 5.76 um = 10.4 fF: **46.4 fF** each.
- NEG: nine ubs_xor2c_1 inputs at 17 fF each (its datasheet, light load) = 153 fF, plus the same wire 10.4 fF:
  **163.4 fF**. (A lumped capacitor: the xor2c inputs are pass inputs whose charge also depends on their own outputs'
  loads; 17 fF is the light-load figure as the brief asks.)

## Spread (schematic, bench/rec.py, bench/final.py)

Bench: every input driven by the kit's sg13g2_inv_2 (from libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice, own
supply), the driver's input an ideal ramp of 0.161 ns 0-100 % (0.0966 ns 20-80 %, the path bench's index slew),
outputs at the row load above. One transient per corner walks a closed walk over all 8 input states taking every
ordered pair once: 56 transitions = 24 single-input, 24 two-input and 8 three-input simultaneous changes. Per
transition the spread is the latest minus the earliest 50 % crossing among the outputs that change. tmax 1 ps,
steps of 2 ns (typ, fast) and 3 ns (slow); the search used tmax 3 ps (within 0.1 ps of 1.5 ps).
Arrival = output 50 % crossing after the 50 % point of the driver's input ramp (so the inv_2 delay, about 40-75 ps
depending on the pin, is inside it); "from pin" = after the first changing input pin's own 50 % crossing.

| corner | spread, ps (target) | set by | worst single-input spread | latest arrival (from driver input / from pin) | earliest arrival |
|---|---|---|---|---|---|
| typ_1p20V_25C (mos_tt) | **61.2** (20: missed) | 100->001 (Y2I1 falls, Y2IM1 rises): NEG 382.4, X1 333.1, X2P 344.0, ZP 394.3 | 59.1 at 101->111 | 433.2 ps (X2P on 110->100) / 382.6 ps | 326.9 ps |
| slow_1p08V_125C (mos_ss) | **191.6** (40: missed) | 010->100 (Y2I1 rises, Y2I falls): NEG 576.7, X1 710.4, X2P 768.2 | 173.9 at 011->001 | 773.4 ps (X2P on 110->100) / 705.1 ps | 502.1 ps |
| fast_1p32V_m40C (mos_ff) | **63.8** | 010->111 (Y2I1, Y2IM1 rise): NEG 247.4, X1 212.6, X2P 195.4, ZP 183.6 | 61.4 at 010->110 | 281.4 ps (ZP on 111->101) / 246.5 ps | 183.6 ps |

Every transition per corner: `spread_final.md` (and `spread_final.json` with pin crossings and levels).

Against the reconstruction in the brief (42-57 typ, 90-144 slow, 86 fast, 28 transistors): the final cell is worse
at typ and slow (61 / 192) and better at fast (64); the PR 1.4 / NR 0.75 variant (45 / 110 / 77) was in its range but
fails the swing check with inv_1 drivers. Neither target met. Why the targets are hard with this
topology: the change to 0 of a 6T block is a regenerative, threshold-limited event, so it stretches more from typ
to slow (x 1.8-1.85 on xa, xna) than the inverter delays used to delay the fast edges (x 1.5); a buffer skew that
aligns typ leaves the slow corner 60-110 ps apart, and one that aligns slow leaves typ apart. The search settled on
the compromise above. The worst transitions at slow are those where one output takes a block's slow case (X2P's
rise when an input falls: xna waits for the restoring PMOS) while NEG or ZP take a fast one.

Tried and dropped (runs/ folders, same bench, typ unless said):
- v1 (single inverter per output, untuned): 196 ps.
- v3: take each edge from whichever of x / xn moves first (X2P = NAND2(xa, INV(xna)), X1 = NOR2(INV(xa), xna),
  32-34 T): 221 ps. The "fast" move is to a degraded level near VDD/2 (xa 0.56 V), which a NAND/NOR input
  does not read as a logic level.
- v4: the same with skewed detector inverters in front of the combining gates (42 T): 156 ps typ, 235 ps slow;
  a high-threshold inverter does not flip fast on 0.56 V either.
- larger restorers (PR 1.8-2.2, NR 1.2): stuck levels.
What might reach the targets (not tried for lack of time): delay elements in the fast paths that are themselves
threshold-limited (e.g. a stacked or pass-fed weak device in the first stages) so both edges stretch alike over
corners; or a restoring loop that settles faster (a different 6T ratio with two-finger passes).

## Glitch check (single-input changes)

Per single-input transition, per output: for an output that keeps its value, the largest move from its starting
level; for an output that changes, the largest move against its direction (a dip after a rise, or a move the wrong
way before it). Limit 10 % VDD.

| corner | worst excursion | where | limit | over every transition incl. simultaneous |
|---|---|---|---|---|
| typ | 15.6 mV (1.30 % VDD) | ZP on 110->010 | 120 mV | 15.6 mV |
| slow | 13.2 mV (1.22 % VDD) | X1 on 000->001 | 108 mV | 13.2 mV |
| fast | 16.4 mV (1.24 % VDD) | X1 on 010->011 | 132 mV | 16.4 mV |

No output crosses 50 % more than once on any of the 56 transitions at any of the three corners. The skewed
process corners (sf/fs hot/cold) were not run on this bench (bench/final.py --skewed exists, not run for lack of time);
they are covered only by the swing check's walks below. (The 0.2 V glitches
of the bare blocks do not pass the skewed first stages.) The swing check's glitch figure (simultaneous changes,
both kit drivers, 0.3 pF and 1 fF) and the skewed corners are in the next section.

## Swing check (ubs/char/swing.py, bench/swing_run.py)

How swing.py handles two 6T blocks: `restoring` maps each role (pull_down, pull_up) to ONE description
{device, gate, between}; swing.load keeps every device line that matches it (a list, so fingers drawn as separate
lines would all count), and the window scales all of them together. Two blocks have different gate and terminal
nets (xna/xa vs xnb/xb), so one cell.yaml entry matches exactly one block's device: it cannot name both blocks, and
a list of descriptions per role is not accepted (restoring() rejects anything but a dict per role). The level,
stuck, glitch and static checks walk the cell's outputs whatever the entry names, so they cover both blocks; only
the window (and the shrunk damage copy) is per block. cell.yaml names block A (X1, X2P); block B was checked by the
same code from a copy of cell.yaml naming NRB/PRB (swingB_cells/). Matched: block A XMNRA 0.62 um, XMPRA 0.9 um;
block B XMNRB 0.62 um, XMPRB 0.9 um. To cover both blocks in CI, swing.py would need a list per role (or a role
name per block).

Result on the final CDL, nominal walks (both kit drivers inv_1 and inv_2, 0.3 pF and 1 fF, all 56 ordered state
pairs), all seven swing corners: **passes, no misses** (swing_A.json; swing_B.json identical in its walks).

| corner | worst high / low, V | stuck | glitch peak (simultaneous changes) | static current |
|---|---|---|---|---|
| typ_1p20V_25C | 1.2000 / 0.0000 | 0 | 2 mV (0.2 %, X1 on 101->010, inv_2, 1 fF) | 0.80 nA |
| slow_1p08V_125C | 1.0800 / 0.0000 | 0 | 2 mV (0.2 %) | 5.4 nA |
| fast_1p32V_m40C | 1.3200 / 0.0000 | 0 | 2 mV (0.1 %) | 1.2 nA |
| sf_hot | 1.0800 / 0.0000 | 0 | 2 mV (0.2 %, ZP on 010->101) | 65 nA |
| sf_cold | 1.3200 / 0.0000 | 0 | 2 mV (0.1 %) | 0.35 nA |
| fs_hot | 1.0800 / 0.0000 | 0 | 3 mV (0.2 %) | 31 nA |
| fs_cold | 1.3200 / 0.0000 | 0 | 3 mV (0.2 %) | 0.45 nA |

NOT done for lack of time (must be run before the cell goes to cells/):
- the 50-sample mismatch walks (`python3 bench/swing_run.py A 50`, and B): a 50-sample run of the earlier PR 1.4
  variant was started and stopped; at about 2 minutes per corner and block on 2 cores it needs about 15 minutes;
- the restoring-size window (`python3 bench/swing_run.py A 0 window`, and B). Evidence on the window so far, inv_1
  driver: PR 1.4 / NR 0.75 and PR 1.0 / NR 0.62 stick at fast; PR 0.9 / NR 0.62, PR 0.8 / NR 0.62 and PR 0.8 / NR 0.5
  pass at fast (PR 0.9 also at fs_cold). So the pull-up's upper edge lies between 0.9 and 1.0 um at NR 0.62: the drawn
  0.9 um is at most 0.1 um inside it, thinner than ubs_xor2c_1's 0.1 um-each-way rule may allow. The lower edges were
  not probed. A smaller PR (0.8) would widen the upper margin and cost spread (re-tune buffers after).

## Files

- ubs_mberec_1.cdl: the schematic (hand-written, 28 devices). cell.yaml: cell definition (restoring = block A).
- spread_final.md / .json: every transition at typ, slow, fast. swing_A.json, swing_B.json: swing checks.
- bench/rec.py (spread + glitch bench), bench/final.py (final runs), bench/gen*.py (trial netlists), bench/opt.py
  (size search), bench/trial.py, bench/quickswing.py (inv_1 stuck screen), bench/swing_run.py, bench/show.py,
  bench/wave.py. runs/: every trial and search log.

