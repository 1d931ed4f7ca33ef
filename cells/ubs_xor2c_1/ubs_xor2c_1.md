# ubs_xor2c_1

Vesterbacka's 6-transistor XOR/XNOR with complementary outputs (reference [11] of Chow & Wey): X from two PMOS passes restored low by an NMOS gated by XN, XN from two NMOS passes restored high by a PMOS gated by X. Ratioed and pass-transistor: inputs A and B drive sources and drains as well as gates. 6 transistors, sg13_lv.

Function: `X = (A^B)`, `XN = !(A^B)`. Ports: X, XN, A, B, VDD, VSS.

Area: 2.88 x 3.78 um = 10.89 um2 (6 sites).
The kit's sg13g2_xor2_1 + sg13g2_xnor2_1 take 7.68 x 3.78 um = 29.03 um2: this cell is 0.38x their area.

## Timing at input slew 0.3294 ns, load 0.0648 pF (ns)

| arc | sense | typ_1p20V_25C rise / fall | slow_1p08V_125C rise / fall | fast_1p32V_m40C rise / fall |
|---|---|---|---|---|
| A -> X | non_unate | 0.5954 / 1.2717 | 0.8122 / 2.3158 | 0.4602 / 0.6344 |
| A -> X when !B | positive_unate | 0.5943 / 0.7422 | 0.8100 / 1.3527 | 0.4602 / 0.3880 |
| A -> X when B | negative_unate | 0.5954 / 1.2717 | 0.8122 / 2.3158 | 0.4599 / 0.6344 |
| B -> X | non_unate | 0.5954 / 1.2596 | 0.8120 / 2.2965 | 0.4610 / 0.6293 |
| B -> X when !A | positive_unate | 0.5954 / 0.7449 | 0.8120 / 1.3584 | 0.4610 / 0.3895 |
| B -> X when A | negative_unate | 0.5942 / 1.2596 | 0.8101 / 2.2965 | 0.4592 / 0.6293 |
| A -> XN | non_unate | 1.2212 / 0.5274 | 2.1948 / 0.7093 | 0.6028 / 0.4288 |
| A -> XN when !B | negative_unate | 1.2212 / 0.5177 | 2.1948 / 0.7093 | 0.6028 / 0.4152 |
| A -> XN when B | positive_unate | 0.7232 / 0.5274 | 1.2791 / 0.7048 | 0.3840 / 0.4288 |
| B -> XN | non_unate | 1.2419 / 0.5262 | 2.2272 / 0.7111 | 0.6137 / 0.4280 |
| B -> XN when !A | negative_unate | 1.2419 / 0.5186 | 2.2272 / 0.7111 | 0.6137 / 0.4158 |
| B -> XN when A | positive_unate | 0.7200 / 0.5262 | 1.2742 / 0.7027 | 0.3815 / 0.4280 |

## Pins and power

| corner | C(A) fF | C(B) fF | leakage pW | internal energy per output edge, rise / fall fJ (worst arc) |
|---|---|---|---|---|
| typ_1p20V_25C | 63.69 | 63.65 | 142.7 | 71.85 / 15.37 |
| slow_1p08V_125C | 39.41 | 39.38 | 924.1 | 48.75 / 12.07 |
| fast_1p32V_m40C | 100.03 | 99.98 | 222.7 | 109.86 / 19.30 |

## A path, timed two ways

A kit sg13g2_inv_2 drives each input, each output drives a kit sg13g2_inv_1 with 10 fF; OpenSTA with the kit's Liberty and ours against ngspice on the same path with this cell extracted, every arc, both edges; the gate is 5 % or 3 ps.

| corner | arcs x edges | worst STA - SPICE | where |
|---|---|---|---|
| typ_1p20V_25C | 16 | +186.1 ps (+104.36 %) | A->XN B=0, input fall |
| slow_1p08V_125C | 16 | +170.6 ps (+65.27 %) | A->XN B=0, input fall |

Worst delay into sg13g2_inv_1 + 5 fF at typ_1p20V_25C (SPICE, this cell's own stage, driven by sg13g2_inv_2): 340 ps, A->X B=1, input fall.

## Input capacitance of the pass pins

The pins below reach a source or drain: the output load shows at them through the pass devices. Their Liberty capacitance is the worst over the loads the outputs are claimed for (max_capacitance); per index load, at the reference slew, worst over states (fF):

| corner | pin | 1 fF | 23.4 fF | 39 fF | 64.8 fF | 108 fF | 180 fF | 300 fF | Liberty | through the pass devices |
|---|---|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | A | 15.0 | 18.7 | 25.5 | 35.4 | 48.6 | 63.7 | 78.4 | 63.7 | 76 % |
| typ_1p20V_25C | B | 15.0 | 18.8 | 25.4 | 35.3 | 48.6 | 63.7 | 78.4 | 63.7 | 76 % |
| slow_1p08V_125C | A | 10.3 | 17.1 | 22.8 | 30.4 | 39.4 | 48.4 | 55.5 | 39.4 | 74 % |
| slow_1p08V_125C | B | 10.3 | 17.0 | 22.7 | 30.4 | 39.4 | 48.4 | 55.4 | 39.4 | 74 % |
| fast_1p32V_m40C | A | 23.8 | 24.0 | 28.9 | 40.6 | 57.1 | 78.1 | 100.0 | 100.0 | 76 % |
| fast_1p32V_m40C | B | 23.7 | 24.0 | 28.9 | 40.5 | 57.1 | 78.0 | 100.0 | 100.0 | 76 % |

max_capacitance of every output (typ_1p20V_25C 0.18 pF, slow_1p08V_125C 0.108 pF, fast_1p32V_m40C 0.3 pF): the largest index load whose output transition at the reference slew stays within the inputs' max_transition (the largest index slew). The share through the pass devices is the Liberty figure less the one at the smallest load.

## Output levels (a ratioed cell)

Every output settled in each input state reached from every other one (12 transitions, single and simultaneous), inputs driven by sg13g2_inv_1 and by sg13g2_inv_2, outputs at 0.3 pF (the most the Liberty claims) and at 0.001 pF; a level must be within 5 % of its rail. Mismatch: 50 samples of the kit's mos_*_mismatch sections per corner (seeds 1..), driven by sg13g2_inv_1. Glitch: the largest move of an output that keeps its value (simultaneous input changes). Restoring devices as drawn: pull_down 0.6 um, pull_up 1.0 um.

| corner | worst high, V (of VDD) | worst low, V | stuck | mismatch worst high / low, V | glitch peak, V (of VDD) | static current, nA |
|---|---|---|---|---|---|---|
| typ_1p20V_25C (mos_tt, 1.2 V, 25.0 C) | 1.2000 (100.0 %, X on 01->10) | 0.0000 (XN on 10->01) | none | 1.2000 / 0.0000 | 0.277 (23.1 %, X on 10->01) | 0.149 |
| slow_1p08V_125C (mos_ss, 1.08 V, 125.0 C) | 1.0800 (100.0 %, X on 00->01) | 0.0000 (XN on 10->01) | none | 1.0800 / 0.0000 | 0.219 (20.3 %, X on 10->01) | 0.995 |
| fast_1p32V_m40C (mos_ff, 1.32 V, -40.0 C) | 1.3200 (100.0 %, X on 00->01) | 0.0000 (X on 10->00) | none | 1.3200 / 0.0000 | 0.308 (23.4 %, X on 10->01) | 0.194 |
| sf_hot (mos_sf, 1.08 V, 125.0 C) | 1.0800 (100.0 %, X on 01->10) | 0.0000 (XN on 10->01) | none | 1.0800 / 0.0000 | 0.208 (19.3 %, XN on 10->01) | 11.826 |
| sf_cold (mos_sf, 1.32 V, -40.0 C) | 1.3200 (100.0 %, XN on 11->00) | 0.0000 (X on 10->00) | none | 1.3200 / 0.0000 | 0.266 (20.2 %, XN on 10->01) | 0.052 |
| fs_hot (mos_fs, 1.08 V, 125.0 C) | 1.0800 (100.0 %, X on 00->01) | 0.0000 (XN on 00->10) | none | 1.0800 / 0.0000 | 0.288 (26.7 %, X on 10->01) | 5.732 |
| fs_cold (mos_fs, 1.32 V, -40.0 C) | 1.3200 (100.0 %, X on 00->01) | 0.0000 (X on 10->00) | none | 1.3200 / 0.0000 | 0.370 (28.0 %, X on 10->01) | 0.062 |

## Restoring-device window

Each restoring device's width swept over 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.6, 0.7, 0.8, 0.9, 1, 1.1, 1.2, 1.3, 1.5, 2, 3 um, the other as drawn, no mismatch, driven by sg13g2_inv_1, at typ_1p20V_25C, slow_1p08V_125C, fast_1p32V_m40C, sf_hot, sf_cold, fs_hot, fs_cold:

| device | as drawn, um | passes everywhere from, um | to, um | fails at, um |
|---|---|---|---|---|
| pull_down | 0.6 | 0.4 | 1.0 | 0.35, 1.1 |
| pull_up | 1 | 0.7 | 1.5 | 0.6, 2 |

## Against the kit's own cells on the same bench

The kit cells above wired as `sg13g2_xor2_1 X=X A=A B=B; sg13g2_xnor2_1 Y=XN A=A B=B` (VDD, VSS to the rails), each extracted by Magic as this cell is and abutted (no wiring between them), characterized by the same engine at the same point under the worst side state per edge, their pins driven as ours are. Each entry: ours / kit (ratio); below 1, ours is faster or lower.

| typ_1p20V_25C | rise | fall |
|---|---|---|
| A -> X delay, ns | 0.5954 / 0.5623 (1.06) | 1.2717 / 0.4551 (2.79) |
| B -> X delay, ns | 0.5954 / 0.5515 (1.08) | 1.2596 / 0.4740 (2.66) |
| A -> XN delay, ns | 1.2212 / 0.5493 (2.22) | 0.5274 / 0.4573 (1.15) |
| B -> XN delay, ns | 1.2419 / 0.5701 (2.18) | 0.5262 / 0.4505 (1.17) |
| internal energy, fJ (worst arc) | 71.85 / 28.14 (2.55) | 15.37 / 25.12 (0.61) |
| leakage, pW (mean over input states) | 142.7 / 359.9 (0.40) | |
| input capacitance, fF | A 63.69 / 14.72 (4.33), B 63.65 / 15.52 (4.10) | |

| slow_1p08V_125C | rise | fall |
|---|---|---|
| A -> X delay, ns | 0.8122 / 0.8506 (0.95) | 2.3158 / 0.6703 (3.45) |
| B -> X delay, ns | 0.8120 / 0.8376 (0.97) | 2.2965 / 0.6783 (3.39) |
| A -> XN delay, ns | 2.1948 / 0.8052 (2.73) | 0.7093 / 0.6986 (1.02) |
| B -> XN delay, ns | 2.2272 / 0.8151 (2.73) | 0.7111 / 0.6875 (1.03) |
| internal energy, fJ (worst arc) | 48.75 / 22.03 (2.21) | 12.07 / 19.62 (0.62) |
| leakage, pW (mean over input states) | 924.1 / 1703.0 (0.54) | |
| input capacitance, fF | A 39.41 / 13.15 (3.00), B 39.38 / 13.82 (2.85) | |

| fast_1p32V_m40C | rise | fall |
|---|---|---|
| A -> X delay, ns | 0.4602 / 0.3762 (1.22) | 0.6344 / 0.3337 (1.90) |
| B -> X delay, ns | 0.4610 / 0.3706 (1.24) | 0.6293 / 0.3598 (1.75) |
| A -> XN delay, ns | 0.6028 / 0.3749 (1.61) | 0.4288 / 0.3348 (1.28) |
| B -> XN delay, ns | 0.6137 / 0.4037 (1.52) | 0.4280 / 0.3295 (1.30) |
| internal energy, fJ (worst arc) | 109.86 / 37.05 (2.96) | 19.30 / 33.21 (0.58) |
| leakage, pW (mean over input states) | 222.7 / 824.1 (0.27) | |
| input capacitance, fF | A 100.03 / 15.96 (6.27), B 99.98 / 15.90 (6.29) | |

Views: CDL (hand-written), LEF, Verilog with specify (from the Liberty), Liberty per corner (ngspice on Magic's C-only extraction). Layout and sign-off: `make` (README.md).

Pictures: `make doc` draws the layout (ubs_xor2c_1_layout.png) and delay versus load per corner (ubs_xor2c_1__<corner>_delay.png) into build/doc/, beside this page; build/doc/index.md links every cell.
