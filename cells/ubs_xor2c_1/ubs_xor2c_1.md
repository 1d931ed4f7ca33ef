# ubs_xor2c_1

Vesterbacka's 6-transistor XOR/XNOR with complementary outputs (reference [11] of Chow & Wey): X from two PMOS passes restored low by an NMOS gated by XN, XN from two NMOS passes restored high by a PMOS gated by X. Ratioed and pass-transistor: inputs A and B drive sources and drains as well as gates. 6 transistors, sg13_lv.

Function: `X = (A^B)`, `XN = !(A^B)`. Ports: X, XN, A, B, VDD, VSS.

Area: 2.88 x 3.78 um = 10.89 um2 (6 sites).
The kit's sg13g2_xor2_1 + sg13g2_xnor2_1 take 7.68 x 3.78 um = 29.03 um2: this cell is 0.38x their area.

## Timing at input slew 0.3294 ns, load 0.0648 pF (ns)

| arc | sense | typ_1p20V_25C rise / fall | slow_1p08V_125C rise / fall | fast_1p32V_m40C rise / fall |
|---|---|---|---|---|
| A -> X | non_unate | 0.5890 / 1.2052 | 0.8038 / 2.1759 | 0.4530 / 0.6074 |
| A -> X when !B | positive_unate | 0.5864 / 0.7493 | 0.8019 / 1.3654 | 0.4530 / 0.3931 |
| A -> X when B | negative_unate | 0.5890 / 1.2052 | 0.8038 / 2.1759 | 0.4520 / 0.6074 |
| B -> X | non_unate | 0.5877 / 1.1932 | 0.8041 / 2.1560 | 0.4538 / 0.6016 |
| B -> X when !A | positive_unate | 0.5877 / 0.7527 | 0.8041 / 1.3713 | 0.4538 / 0.3949 |
| B -> X when A | negative_unate | 0.5877 / 1.1932 | 0.8016 / 2.1560 | 0.4511 / 0.6016 |
| A -> XN | non_unate | 1.2248 / 0.4921 | 2.2011 / 0.6592 | 0.6065 / 0.4007 |
| A -> XN when !B | negative_unate | 1.2248 / 0.4876 | 2.2011 / 0.6592 | 0.6065 / 0.3938 |
| A -> XN when B | positive_unate | 0.6445 / 0.4921 | 1.1064 / 0.6540 | 0.3453 / 0.4007 |
| B -> XN | non_unate | 1.2474 / 0.4909 | 2.2359 / 0.6611 | 0.6169 / 0.3999 |
| B -> XN when !A | negative_unate | 1.2474 / 0.4886 | 2.2359 / 0.6611 | 0.6169 / 0.3945 |
| B -> XN when A | positive_unate | 0.6417 / 0.4909 | 1.1035 / 0.6519 | 0.3433 / 0.3999 |

## Pins and power

| corner | C(A) fF | C(B) fF | leakage pW | internal energy per output edge, rise / fall fJ (worst arc) |
|---|---|---|---|---|
| typ_1p20V_25C | 60.84 | 60.90 | 149.5 | 73.01 / 15.87 |
| slow_1p08V_125C | 38.40 | 38.46 | 953.1 | 49.83 / 12.46 |
| fast_1p32V_m40C | 95.99 | 96.04 | 238.3 | 111.04 / 19.91 |

## A path, timed two ways

A kit sg13g2_inv_2 drives each input, each output drives a kit sg13g2_inv_1 with 10 fF; OpenSTA with the kit's Liberty and ours against ngspice on the same path with this cell extracted, every arc, both edges; the gate is 5 % or 3 ps.

| corner | arcs x edges | worst STA - SPICE | where |
|---|---|---|---|
| typ_1p20V_25C | 16 | +196.3 ps (+113.66 %) | A->XN B=0, input fall |
| slow_1p08V_125C | 16 | +182.6 ps (+72.29 %) | A->XN B=0, input fall |

Worst delay into sg13g2_inv_1 + 5 fF at typ_1p20V_25C (SPICE, this cell's own stage, driven by sg13g2_inv_2): 315 ps, A->X B=1, input fall.

## Input capacitance of the pass pins

The pins below reach a source or drain: the output load shows at them through the pass devices. Their Liberty capacitance is the worst over the loads the outputs are claimed for (max_capacitance); per index load, at the reference slew, worst over states (fF):

| corner | pin | 1 fF | 23.4 fF | 39 fF | 64.8 fF | 108 fF | 180 fF | 300 fF | Liberty | through the pass devices |
|---|---|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | A | 17.2 | 19.3 | 26.3 | 36.8 | 51.2 | 68.2 | 85.2 | 60.8 | 72 % |
| typ_1p20V_25C | B | 17.1 | 19.2 | 26.3 | 36.7 | 51.1 | 68.2 | 85.2 | 60.9 | 72 % |
| slow_1p08V_125C | A | 11.6 | 17.7 | 23.7 | 32.1 | 42.2 | 52.7 | 61.6 | 38.4 | 70 % |
| slow_1p08V_125C | B | 11.6 | 17.6 | 23.7 | 32.0 | 42.2 | 52.6 | 61.6 | 38.5 | 70 % |
| fast_1p32V_m40C | A | 27.4 | 27.9 | 29.7 | 41.9 | 59.6 | 82.6 | 108.0 | 96.0 | 71 % |
| fast_1p32V_m40C | B | 27.4 | 27.9 | 29.6 | 41.8 | 59.5 | 82.5 | 107.9 | 96.0 | 72 % |

max_capacitance of every output (typ_1p20V_25C 0.18 pF, slow_1p08V_125C 0.108 pF, fast_1p32V_m40C 0.3 pF): the largest index load whose output transition at the reference slew stays within the inputs' max_transition (the largest index slew). The share through the pass devices is the Liberty figure less the one at the smallest load.

## Output levels (a ratioed cell)

Every output settled in each input state reached from every other one (12 transitions, single and simultaneous), inputs driven by sg13g2_inv_1 and by sg13g2_inv_2, outputs at 0.3 pF (the most the Liberty claims) and at 0.001 pF; a level must be within 5 % of its rail. Mismatch: 50 samples of the kit's mos_*_mismatch sections per corner (seeds 1..), driven by sg13g2_inv_1. Glitch: the largest move of an output that keeps its value (simultaneous input changes). Restoring devices as drawn: pull_down 0.62 um, pull_up 1.0 um.

| corner | worst high, V (of VDD) | worst low, V | stuck | mismatch worst high / low, V | glitch peak, V (of VDD) | static current, nA |
|---|---|---|---|---|---|---|
| typ_1p20V_25C (mos_tt, 1.2 V, 25.0 C) | 1.2000 (100.0 %, X on 11->01) | 0.0000 (XN on 11->01) | none | 1.2000 / 0.0000 | 0.282 (23.5 %, X on 10->01) | 0.156 |
| slow_1p08V_125C (mos_ss, 1.08 V, 125.0 C) | 1.0800 (100.0 %, X on 00->01) | 0.0000 (XN on 10->01) | none | 1.0800 / 0.0001 | 0.224 (20.7 %, X on 10->01) | 1.024 |
| fast_1p32V_m40C (mos_ff, 1.32 V, -40.0 C) | 1.3200 (100.0 %, XN on 10->00) | 0.0000 (X on 11->00) | none | 1.3200 / 0.0000 | 0.312 (23.6 %, X on 10->01) | 0.213 |
| sf_hot (mos_sf, 1.08 V, 125.0 C) | 1.0800 (100.0 %, X on 00->01) | 0.0000 (XN on 10->01) | none | 1.0800 / 0.0000 | 0.217 (20.1 %, XN on 10->01) | 11.910 |
| sf_cold (mos_sf, 1.32 V, -40.0 C) | 1.3200 (100.0 %, XN on 11->00) | 0.0000 (X on 10->00) | none | 1.3200 / 0.0001 | 0.274 (20.8 %, XN on 10->01) | 0.054 |
| fs_hot (mos_fs, 1.08 V, 125.0 C) | 1.0800 (100.0 %, X on 00->01) | 0.0000 (XN on 11->01) | none | 1.0799 / 0.0000 | 0.293 (27.1 %, X on 10->01) | 6.181 |
| fs_cold (mos_fs, 1.32 V, -40.0 C) | 1.3200 (100.0 %, X on 11->10) | 0.0000 (X on 10->00) | none | 1.3200 / 0.0000 | 0.376 (28.5 %, X on 10->01) | 0.071 |

## Restoring-device window

Each restoring role's total width (every block's device together) swept over 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.6, 0.7, 0.8, 0.9, 1, 1.1, 1.2, 1.3, 1.5, 2, 3 um, the other as drawn, no mismatch, driven by sg13g2_inv_1, at typ_1p20V_25C, slow_1p08V_125C, fast_1p32V_m40C, sf_hot, sf_cold, fs_hot, fs_cold, on ubs_xor2c_1.pex.spice:

| device | as drawn, um | passes everywhere from, um | to, um | fails at, um |
|---|---|---|---|---|
| pull_down | 0.62 | 0.4 | 1.1 | 0.35, 1.2 |
| pull_up | 1 | 0.7 | 1.5 | 0.6, 2 |

## Against the kit's own cells on the same bench

The kit cells above wired as `sg13g2_xor2_1 X=X A=A B=B; sg13g2_xnor2_1 Y=XN A=A B=B` (VDD, VSS to the rails), each extracted by Magic as this cell is and abutted (no wiring between them), characterized by the same engine at the same point under the worst side state per edge, their pins driven as ours are. Each entry: ours / kit (ratio); below 1, ours is faster or lower.

| typ_1p20V_25C | rise | fall |
|---|---|---|
| A -> X delay, ns | 0.5890 / 0.5614 (1.05) | 1.2052 / 0.4548 (2.65) |
| B -> X delay, ns | 0.5877 / 0.5505 (1.07) | 1.1932 / 0.4738 (2.52) |
| A -> XN delay, ns | 1.2248 / 0.5490 (2.23) | 0.4921 / 0.4569 (1.08) |
| B -> XN delay, ns | 1.2474 / 0.5699 (2.19) | 0.4909 / 0.4501 (1.09) |
| internal energy, fJ (worst arc) | 73.01 / 27.99 (2.61) | 15.87 / 25.08 (0.63) |
| leakage, pW (mean over input states) | 149.5 / 359.9 (0.42) | |
| input capacitance, fF | A 60.84 / 14.74 (4.13), B 60.90 / 15.43 (3.95) | |

| slow_1p08V_125C | rise | fall |
|---|---|---|
| A -> X delay, ns | 0.8038 / 0.8499 (0.95) | 2.1759 / 0.6702 (3.25) |
| B -> X delay, ns | 0.8041 / 0.8369 (0.96) | 2.1560 / 0.6782 (3.18) |
| A -> XN delay, ns | 2.2011 / 0.8048 (2.74) | 0.6592 / 0.6982 (0.94) |
| B -> XN delay, ns | 2.2359 / 0.8148 (2.74) | 0.6611 / 0.6871 (0.96) |
| internal energy, fJ (worst arc) | 49.83 / 21.93 (2.27) | 12.46 / 19.61 (0.64) |
| leakage, pW (mean over input states) | 953.1 / 1703.0 (0.56) | |
| input capacitance, fF | A 38.40 / 13.13 (2.93), B 38.46 / 13.82 (2.78) | |

| fast_1p32V_m40C | rise | fall |
|---|---|---|
| A -> X delay, ns | 0.4530 / 0.3762 (1.20) | 0.6074 / 0.3335 (1.82) |
| B -> X delay, ns | 0.4538 / 0.3705 (1.22) | 0.6016 / 0.3596 (1.67) |
| A -> XN delay, ns | 0.6065 / 0.3746 (1.62) | 0.4007 / 0.3346 (1.20) |
| B -> XN delay, ns | 0.6169 / 0.4035 (1.53) | 0.3999 / 0.3294 (1.21) |
| internal energy, fJ (worst arc) | 111.04 / 36.70 (3.03) | 19.91 / 33.18 (0.60) |
| leakage, pW (mean over input states) | 238.3 / 824.1 (0.29) | |
| input capacitance, fF | A 95.99 / 15.89 (6.04), B 96.04 / 16.00 (6.00) | |

Views: CDL (hand-written), LEF, Verilog with specify (from the Liberty), Liberty per corner (ngspice on Magic's C-only extraction). Layout and sign-off: `make` (README.md).

Pictures: `make doc` draws the layout (ubs_xor2c_1_layout.png) and delay versus load per corner (ubs_xor2c_1__<corner>_delay.png) into build/doc/, beside this page; build/doc/index.md links every cell.
