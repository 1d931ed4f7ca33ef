# ubs_pttff_1: design notes and the schematic-level study (groundwork for issue 8)

Parked in wip/: the catalogue's checks assume combinational cells (see "What the project needs" below).

## The circuit (ubs_pttff_1.cdl, written by hand)

Ports `Q D CK VDD VSS` (cell.yaml `ports`). Two subcircuits that tile, so a bank can share one generator:

- **ubs_pttff_pg** (CK -> P, PB), sized for one latch: CK -> three starved inverters (W 0.30/0.30 um, L 0.18 um)
  -> CKDN; PB = NAND2(CK, CKDN) (N 0.74 stacked, P 0.64); P = !PB (0.55/0.84). Every CK rise gives a pulse as
  long as the chain's delay. 12 transistors.
- **ubs_pttff_pl** (D, P, PB -> Q), static: D -> D1 -> DI (two 0.42/0.64 inverters); a clocked inverter (DI devices
  at the rails, P on the NMOS 0.74 and PB on the PMOS 1.0 next to the output) writes the storage node X = !D while
  the pulse is high; Q = !X from an inverter (0.55/0.84), so Q is driven at every moment; XB = !X (0.42/0.64) drives
  a clocked keeper (0.30 devices, XB next to X, PB/P next to the rails) that closes the loop while the pulse is low.
  18 transistors. No floating node: the issue's 6T latch lost 10 % of its level in 3.5 us at slow; this one keeps it.

Not the paper's exact circuit: the TSPC latch of reference [9] is dynamic; this one trades its four clocked devices'
simplicity for a static storage loop (issue 8, "retention"), and keeps the single pulse line pair P/PB a bank shares.

### Choices, and what the study showed about them (variants in /work/runs/pttff/var, not kept)

- Hold. The pulsed latch is transparent from CK->P (67 ps typ) to the pulse's end; hold is about that end minus the
  D path into X. Two input inverters put about 40 ps on the D path (hold down, setup up by as much: setup is near
  zero). Hold is then 35-90 ps under CK->Q at every corner.
- Output straight from X (Q = !X) rather than through XB: CK->Q 150/160 ps against 165/171 ps with one more stage.
  The keeper hangs on its own small inverter XB, so Q's load does not slow the storage loop.
- Pulse. A minimum-size inverter chain (0.42/0.64, L 0.13) gave an 86 ps pulse at typ, too short to write a 1
  (write through the two stacked PMOS); five such inverters gave 151 ps but 42 fJ per cycle. Three starved inverters
  (0.30 um, L 0.18) give 129 ps at about 28 fJ. The write of X = 1 (Q = 0) through the PMOS stack is the limiting
  one at every corner (its copy fails first in the minimum-pulse search).
- XB at 0.30/0.30 was too weak: X flipped but XB did not before the pulse closed, and the keeper restored the old
  value (a 97 ps pulse wrote nothing). XB is 0.42/0.64.

## The study (study.py; every figure in study.json; with --save-decks the decks land in decks/<corner>/<test>/, not committed)

    PDK=ihp-sg13g2 UBS_JOBS=2 taskset -c 6,7 python3 wip/ubs_pttff_1/study.py --run build/pttff_study --save-decks
    PDK=ihp-sg13g2 UBS_JOBS=2 taskset -c 6,7 python3 wip/ubs_pttff_1/study.py hold level shorted --run build/pttff_study

Schematic level (the CDL, no extraction), ngspice 45 through ubs.spice (the kit's .spiceinit, cornerMOSlv.lib at
mos_tt / mos_ss / mos_ff, one thread), corners from ubs.kit (typ 1.20 V 25 C, slow 1.08 V 125 C, fast 1.32 V -40 C).
Bench: ideal sources (30 ps ramps) inverted by kit sg13g2_inv_2 drivers, one per pin and per copy of the cell; Q into
a kit sg13g2_inv_1; the cell on its own supply (so energies are the cell's alone; the CK pin's charge is the
driver's). Times at 50 % of VDD at the pins. Max time step 1 ps (timing), 2 ps (level, energy), 5 ps (shift).

- (a) Shift register: 8 cells Q -> D, back to back, each CK from its own inv_2 off one source (no skew), D0 64
  pseudo-random bits (random.Random(1)), 2 ns period; every stage sampled 0.1 period before each CK rise.
- (b) Level-latch test: CK rises and stays high 3 ns; D moves away from the captured value hold + 30 ps (source
  time; about hold + 27 ps at the pins) after CK, both directions; Q, once within 10 % of VDD of its rail, must stay
  there until 1 ns after CK falls.
- (c) Pulse width: P and PB at the latch, 50 %-50 %. Smallest width that writes: the generator's last inverter fed
  by an ideal C2 edge delayed by a swept amount (k-section, 8 points x 3 rounds), both values; "writes" = Q right
  1 ns later.
- (d) CK->Q with D settled 1 ns before; setup and hold by k-section (10 points per round, 4 rounds setup, 3 hold;
  resolution 1.6 ps or better) on the D edge's source time; a point passes when Q ends right, crosses 50 % once
  after the CK edge, CK->Q is within 110 % of nominal and (hold) Q, once within 10 % of VDD of its rail, stays
  there (this glitch condition was added for the hold run; the setup figures come from the first run, without it).
  Figures are at the pins (CK pin 50 % to D pin 50 %). Setup is positive when D must come before CK.
- (e) Clock energy per cycle: 10 cycles (after 2) at 2 ns with D held at 0 and at 1, integral of the cell's supply.
- The kit's sg13g2_dfrbpq_1 and sg13g2_dfrbp_1 (schematic spice, RESET_B high) on the same bench for CK->Q and
  clock energy.
- Planted fault: a copy of the CDL with the chain bypassed (CKDN tied to VDD: the pulse is the clock) must fail (b).

### Figures

| figure | typ_1p20V_25C | slow_1p08V_125C | fast_1p32V_m40C |
|---|---|---|---|
| CK->Q rise (Q 0->1), ps | 150 | 242 | 102 |
| CK->Q fall (Q 1->0), ps | 160 | 253 | 105 |
| setup, D rising, ps | -12 | -20 | -8 |
| setup, D falling, ps | 21 | 33 | 14 |
| hold, capturing 1 (D falls after), ps | 82 | 133 | 55 |
| hold, capturing 0 (D rises after), ps | 97 | 152 | 63 |
| hold margin: min CK->Q - max hold, ps (>= 20) | 53 | 89 | 39 |
| pulse width at P (latch NMOS clock), ps | 129 | 206 | 83 |
| pulse width at PB (latch PMOS clock), ps | 125 | 199 | 81 |
| CK -> P rise, ps | 67 | 107 | 45 |
| smallest P width writing both values, ps | 104 | 166 | 67 |
| largest P width that fails (writing 0), ps | 103 | 165 | 66 |
| pulse margin: width - smallest, ps (width / smallest) | 26 (1.25x) | 40 (1.24x) | 17 (1.25x) |
| shift register: samples / misses | 512 / 0 | 512 / 0 | 512 / 0 |
| level-latch test (rise, fall) passes | True, True | True, True | True, True |
| level test: D moves after CK pin (Q=1 / Q=0), ps | 124 / 125 | 178 / 179 | 91 / 91 |
| clock energy / cycle, D=0, fJ | 28 | 22 | 35 |
| clock energy / cycle, D=1, fJ | 28 | 22 | 35 |
| dfrbpq_1 CK->Q rise / fall, ps | 152 / 147 | 242 / 235 | 100 / 98 |
| dfrbpq_1 clock energy, fJ | 20 | 16 | 25 |
| dfrbp_1 CK->Q rise / fall, ps | 187 / 166 | 295 / 266 | 122 / 111 |
| dfrbp_1 clock energy, fJ | 20 | 16 | 25 |
| chain shorted (CKDN tied high): level test fails, as it must | True | True | True |
| clock energy vs dfrbpq_1 | 1.39x | 1.38x | 1.39x |
| CK->Q (worse edge) vs dfrbpq_1 (worse edge) | 1.05x | 1.05x | 1.06x |

Shift register bits (seed 1): `0010111100101101100100001010011010011010010110111101011011010011`.

### Reading

- Hold stays under CK->Q by 53 / 89 / 39 ps (typ / slow / fast): one flop feeds the next with no pad, and the shift
  register, clocked back to back, moves every bit at every corner.
- The pulse is about 1.24x the smallest width that writes a 0 into Q (X = 1 through the stacked PMOS) at every corner:
  26 / 40 / 17 ps of margin. Thin: mismatch (issue 8 asks for 50 samples per corner) is not yet run.
- CK->Q is about equal to the kit's dfrbpq_1 on the same schematic bench (1.0x, not the 0.6x issue 8 targets), and
  the clock energy is about 1.4x dfrbpq_1's (target 1.0x) with the generator sized for one latch: the generator's
  chain, NAND and driver are most of it (the latch's clocked gates are small). Both are misses for UNMET.md; the
  per-bit energy is what the banks (one generator for 8 or 16 latches) are for.

## Layout (recipe.py)

One row of 11 diffusion islands (the two inverter chains, the NAND, the driver, the clocked inverter, the keeper and
the output inverters), Metal1 vertical only (straps over contact columns, a stub per gate pad), every signal net on
one of four Metal2 tracks with Via1 landings; pins D, CK (pad stubs) and Q (strap) on Metal1. Each gate is
contacted on a GatPoly pad in its own slot right of the gate, so pads never meet straps; the cost is width:
37 sites (17.76 um) against dfrbpq_1's 13.44 um. Sign-off as ubs.build.signoff_layout (script in
/work/runs/pttff/lay/signoff.py): the kit's DRC clean in every arrangement (between fills, rows flipped, two rows;
one run, 0 markers), LVS match against the hierarchical CDL (the deck's align flattens the subcircuits), no equal kit
cell. Damaged copies all fail LVS: x_cut (X strap cut), xb_contact (the keeper's XB gate contact removed), D and CK
labels swapped. Extraction and the extracted study are not done.

## What the project needs for a sequential cell (not changed here)

- ubs/cells.py: Cell has no sequential fields; cell.yaml's `sequential` (ff state, clocked_on, next_state, edge,
  generator/latch subcircuits, storage node) is ignored today. A field and a check like check_chain().
- ubs/char/function.py walks input vectors and compares settled outputs with the Verilog model: wrong for state.
  A sequential check (the shift register and level-latch tests of study.py, on the extracted netlist).
- ubs/views/liberty.py, ubs/char/characterize.py: an ff group, rising_edge CK->Q arcs, setup_rising/hold_rising
  tables by bisection, min_pulse_width, internal power on CK with D still and on D; ubs/views/cellviews Verilog: a
  state model with $setup/$hold in specify; the LEF writer could mark CK `USE CLOCK`.
- ubs/build.cell_checks / ubs/char/path.py time combinational arcs only; kitref's kit_equivalent_netlist cannot tie
  a pin (dfrbpq_1's RESET_B) to a rail.
- Width: the slot-per-pad plan is simple and clean; merging islands that share a rail and sharing pad slots would
  take it towards the kit's 28 sites.
