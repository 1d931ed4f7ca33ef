# ubs_xor2c_1

Vesterbacka's 6-transistor XOR/XNOR with complementary outputs (reference [11] of Chow & Wey): X from two PMOS passes restored low by an NMOS gated by XN, XN from two NMOS passes restored high by a PMOS gated by X. Ratioed and pass-transistor: inputs A and B drive sources and drains as well as gates. 6 transistors, sg13_lv.

Function: `X = (A^B)`, `XN = !(A^B)`. Ports: X, XN, A, B, VDD, VSS.

Area: 2.88 x 3.78 um = 10.89 um2 (6 sites).
The kit's sg13g2_xor2_1 + sg13g2_xnor2_1 take 7.68 x 3.78 um = 29.03 um2: this cell is 0.38x their area.

## Timing at input slew 0.3294 ns, load 0.0648 pF (ns)

| arc | sense | typ_1p20V_25C rise / fall | slow_1p08V_125C rise / fall | fast_1p32V_m40C rise / fall |
|---|---|---|---|---|
| A -> X | non_unate | 0.5889 / 1.2053 | 0.8037 / 2.1758 | 0.4529 / 0.6077 |
| A -> X when !B | positive_unate | 0.5866 / 0.7494 | 0.8018 / 1.3654 | 0.4529 / 0.3931 |
| A -> X when B | negative_unate | 0.5889 / 1.2053 | 0.8037 / 2.1758 | 0.4519 / 0.6077 |
| B -> X | non_unate | 0.5878 / 1.1932 | 0.8040 / 2.1559 | 0.4537 / 0.6018 |
| B -> X when !A | positive_unate | 0.5878 / 0.7528 | 0.8040 / 1.3713 | 0.4537 / 0.3949 |
| B -> X when A | negative_unate | 0.5876 / 1.1932 | 0.8015 / 2.1559 | 0.4511 / 0.6018 |
| A -> XN | non_unate | 1.2248 / 0.4921 | 2.2010 / 0.6589 | 0.6074 / 0.4006 |
| A -> XN when !B | negative_unate | 1.2248 / 0.4875 | 2.2010 / 0.6589 | 0.6074 / 0.3935 |
| A -> XN when B | positive_unate | 0.6444 / 0.4921 | 1.1063 / 0.6542 | 0.3452 / 0.4006 |
| B -> XN | non_unate | 1.2473 / 0.4909 | 2.2358 / 0.6608 | 0.6181 / 0.3998 |
| B -> XN when !A | negative_unate | 1.2473 / 0.4886 | 2.2358 / 0.6608 | 0.6181 / 0.3942 |
| B -> XN when A | positive_unate | 0.6416 / 0.4909 | 1.1036 / 0.6522 | 0.3432 / 0.3998 |

## Pins and power

| corner | C(A) fF | C(B) fF | leakage pW | internal energy per output edge, rise / fall fJ (worst arc) |
|---|---|---|---|---|
| typ_1p20V_25C | 60.87 | 60.92 | 149.5 | 73.03 / 15.92 |
| slow_1p08V_125C | 38.40 | 38.46 | 953.1 | 49.83 / 12.46 |
| fast_1p32V_m40C | 96.02 | 96.07 | 238.3 | 111.03 / 19.95 |

## A path, timed two ways

A kit sg13g2_inv_2 drives each input, each output drives a kit sg13g2_inv_1 with 10 fF; OpenSTA with the kit's Liberty and ours against ngspice on the same path with this cell extracted, every arc, both edges; the gate is 5 % or 3 ps.

| corner | arcs x edges | worst STA - SPICE | where |
|---|---|---|---|
| typ_1p20V_25C | 16 | +196.2 ps (+113.60 %) | A->XN B=0, input fall |
| slow_1p08V_125C | 16 | +182.5 ps (+72.22 %) | A->XN B=0, input fall |

Worst delay into sg13g2_inv_1 + 5 fF at typ_1p20V_25C (SPICE, this cell's own stage, driven by sg13g2_inv_2): 315 ps, A->X B=1, input fall.

## Input capacitance of the pass pins

The pins below reach a source or drain: the output load shows at them through the pass devices. Their Liberty capacitance is the worst over the loads the outputs are claimed for (max_capacitance); per index load, at the reference slew, worst over states (fF):

| corner | pin | 1 fF | 23.4 fF | 39 fF | 64.8 fF | 108 fF | 180 fF | 300 fF | Liberty | through the pass devices |
|---|---|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | A | 17.2 | 19.3 | 26.3 | 36.8 | 51.2 | 68.3 | 85.3 | 60.9 | 72 % |
| typ_1p20V_25C | B | 17.1 | 19.2 | 26.2 | 36.8 | 51.1 | 68.2 | 85.3 | 60.9 | 72 % |
| slow_1p08V_125C | A | 11.6 | 17.7 | 23.7 | 32.0 | 42.3 | 52.7 | 61.7 | 38.4 | 70 % |
| slow_1p08V_125C | B | 11.6 | 17.6 | 23.7 | 32.0 | 42.2 | 52.7 | 61.6 | 38.5 | 70 % |
| fast_1p32V_m40C | A | 27.5 | 28.0 | 29.7 | 41.9 | 59.7 | 82.7 | 108.0 | 96.0 | 71 % |
| fast_1p32V_m40C | B | 27.4 | 27.9 | 29.6 | 41.8 | 59.6 | 82.6 | 108.0 | 96.1 | 71 % |

max_capacitance of every output (typ_1p20V_25C 0.18 pF, slow_1p08V_125C 0.108 pF, fast_1p32V_m40C 0.3 pF): the largest index load whose output transition at the reference slew stays within the inputs' max_transition (the largest index slew). The share through the pass devices is the Liberty figure less the one at the smallest load.

## Output levels (a ratioed cell)

Every output settled in each input state reached from every other one (12 transitions, single and simultaneous), inputs driven by sg13g2_inv_1 and by sg13g2_inv_2, outputs at 0.3 pF (the most the Liberty claims) and at 0.001 pF; a level must be within 5 % of its rail. Mismatch: 50 samples of the kit's mos_*_mismatch sections per corner (seeds 1..), driven by sg13g2_inv_1. Glitch: the largest move of an output that keeps its value (simultaneous input changes). Restoring devices as drawn: pull_down 0.62 um, pull_up 1.0 um.

| corner | worst high, V (of VDD) | worst low, V | stuck | mismatch worst high / low, V | glitch peak, V (of VDD) | static current, nA |
|---|---|---|---|---|---|---|
| typ_1p20V_25C (mos_tt, 1.2 V, 25.0 C) | 1.2000 (100.0 %, X on 11->01) | 0.0000 (XN on 11->01) | none | 1.2000 / 0.0000 | 0.282 (23.5 %, X on 10->01) | 0.156 |
| slow_1p08V_125C (mos_ss, 1.08 V, 125.0 C) | 1.0800 (100.0 %, X on 00->01) | 0.0000 (XN on 10->01) | none | 1.0800 / 0.0000 | 0.224 (20.7 %, X on 10->01) | 1.024 |
| fast_1p32V_m40C (mos_ff, 1.32 V, -40.0 C) | 1.3200 (100.0 %, XN on 10->00) | 0.0000 (X on 11->00) | none | 1.3200 / 0.0000 | 0.312 (23.6 %, X on 10->01) | 0.213 |
| sf_hot (mos_sf, 1.08 V, 125.0 C) | 1.0800 (100.0 %, X on 00->01) | 0.0000 (XN on 10->01) | none | 1.0800 / 0.0000 | 0.217 (20.1 %, XN on 10->01) | 11.910 |
| sf_cold (mos_sf, 1.32 V, -40.0 C) | 1.3200 (100.0 %, XN on 11->00) | 0.0000 (X on 10->00) | none | 1.3200 / 0.0000 | 0.274 (20.8 %, XN on 10->01) | 0.054 |
| fs_hot (mos_fs, 1.08 V, 125.0 C) | 1.0800 (100.0 %, X on 00->01) | 0.0000 (XN on 00->10) | none | 1.0800 / 0.0000 | 0.293 (27.1 %, X on 10->01) | 6.181 |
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
| A -> X delay, ns | 0.5889 / 0.5616 (1.05) | 1.2053 / 0.4549 (2.65) |
| B -> X delay, ns | 0.5878 / 0.5507 (1.07) | 1.1932 / 0.4737 (2.52) |
| A -> XN delay, ns | 1.2248 / 0.5491 (2.23) | 0.4921 / 0.4569 (1.08) |
| B -> XN delay, ns | 1.2473 / 0.5700 (2.19) | 0.4909 / 0.4501 (1.09) |
| internal energy, fJ (worst arc) | 73.03 / 28.00 (2.61) | 15.92 / 25.12 (0.63) |
| leakage, pW (mean over input states) | 149.5 / 359.9 (0.42) | |
| input capacitance, fF | A 60.87 / 14.76 (4.12), B 60.92 / 15.47 (3.94) | |

| slow_1p08V_125C | rise | fall |
|---|---|---|
| A -> X delay, ns | 0.8037 / 0.8502 (0.95) | 2.1758 / 0.6703 (3.25) |
| B -> X delay, ns | 0.8040 / 0.8371 (0.96) | 2.1559 / 0.6783 (3.18) |
| A -> XN delay, ns | 2.2010 / 0.8048 (2.73) | 0.6589 / 0.6982 (0.94) |
| B -> XN delay, ns | 2.2358 / 0.8149 (2.74) | 0.6608 / 0.6871 (0.96) |
| internal energy, fJ (worst arc) | 49.83 / 21.92 (2.27) | 12.46 / 19.62 (0.63) |
| leakage, pW (mean over input states) | 953.1 / 1703.0 (0.56) | |
| input capacitance, fF | A 38.40 / 13.13 (2.92), B 38.46 / 13.81 (2.79) | |

| fast_1p32V_m40C | rise | fall |
|---|---|---|
| A -> X delay, ns | 0.4529 / 0.3762 (1.20) | 0.6077 / 0.3335 (1.82) |
| B -> X delay, ns | 0.4537 / 0.3705 (1.22) | 0.6018 / 0.3596 (1.67) |
| A -> XN delay, ns | 0.6074 / 0.3747 (1.62) | 0.4006 / 0.3347 (1.20) |
| B -> XN delay, ns | 0.6181 / 0.4035 (1.53) | 0.3998 / 0.3295 (1.21) |
| internal energy, fJ (worst arc) | 111.03 / 36.71 (3.02) | 19.95 / 33.21 (0.60) |
| leakage, pW (mean over input states) | 238.3 / 824.1 (0.29) | |
| input capacitance, fF | A 96.02 / 15.91 (6.04), B 96.07 / 16.01 (6.00) | |

Views: CDL (hand-written), LEF, Verilog with specify (from the Liberty), Liberty per corner (ngspice on Magic's C-only extraction). Layout and sign-off: `make` (README.md).

Pictures: `make doc` draws the layout (ubs_xor2c_1_layout.png) and delay versus load per corner (ubs_xor2c_1__<corner>_delay.png) into build/doc/, beside this page; build/doc/index.md links every cell.
