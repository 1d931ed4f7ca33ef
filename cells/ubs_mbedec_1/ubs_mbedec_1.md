# ubs_mbedec_1

Levelized MBE decoder of Chow & Wey, equation (1): n1 = NAND2(X1, A), n2 = OAI21(ZP, B; X2P), n3 = NAND2(n1, n2), PP = INV(n3). 16 transistors, sg13_lv. In the multiplier A and B are the XNOR of multiplicand bits j and j-1 with NEG.

Function: `PP = !((X1&A)|(X2P&(ZP|B)))`. Ports: PP, A, B, X1, X2P, ZP, VDD, VSS.

Area: 5.76 x 3.78 um = 21.77 um2 (12 sites).
The kit's sg13g2_nand2_1 + sg13g2_o21ai_1 + sg13g2_nand2_1 + sg13g2_inv_1 take 7.68 x 3.78 um = 29.03 um2: this cell is 0.75x their area.

## Timing at input slew 0.3294 ns, load 0.0648 pF (ns)

| arc | sense | typ_1p20V_25C rise / fall | slow_1p08V_125C rise / fall | fast_1p32V_m40C rise / fall |
|---|---|---|---|---|
| A -> PP | negative_unate | 0.4427 / 0.3680 | 0.6644 / 0.5704 | 0.2954 / 0.2501 |
| B -> PP | negative_unate | 0.5048 / 0.3813 | 0.7534 / 0.5887 | 0.3389 / 0.2578 |
| X1 -> PP | negative_unate | 0.4289 / 0.3654 | 0.6483 / 0.5627 | 0.2842 / 0.2539 |
| X2P -> PP | negative_unate | 0.4481 / 0.3876 | 0.6754 / 0.5904 | 0.2972 / 0.2706 |
| ZP -> PP | negative_unate | 0.4980 / 0.3943 | 0.7517 / 0.6059 | 0.3283 / 0.2690 |

## Pins and power

| corner | C(A) fF | C(B) fF | C(X1) fF | C(X2P) fF | C(ZP) fF | leakage pW | internal energy per output edge, rise / fall fJ (worst arc) |
|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | 3.76 | 3.83 | 3.99 | 4.07 | 3.62 | 288.3 | 14.86 / 12.64 |
| slow_1p08V_125C | 3.32 | 3.25 | 3.48 | 3.54 | 3.21 | 1256.9 | 11.75 / 9.97 |
| fast_1p32V_m40C | 4.10 | 4.35 | 4.37 | 4.39 | 4.03 | 659.6 | 19.32 / 16.30 |

## A path, timed two ways

A kit sg13g2_inv_2 drives each input, each output drives a kit sg13g2_inv_1 with 10 fF; OpenSTA with the kit's Liberty and ours against ngspice on the same path with this cell extracted, every arc, both edges; the gate is 5 % or 3 ps.

| corner | arcs x edges | worst STA - SPICE | where |
|---|---|---|---|
| typ_1p20V_25C | 14 | +4.8 ps (+2.20 %) | X2P->PP A=1 B=0 X1=0 ZP=1, input fall |
| slow_1p08V_125C | 14 | +6.3 ps (+1.89 %) | X2P->PP A=1 B=0 X1=0 ZP=1, input fall |

Worst delay into sg13g2_inv_1 + 5 fF at typ_1p20V_25C (SPICE, this cell's own stage, driven by sg13g2_inv_2): 186 ps, ZP->PP A=1 B=0 X1=0 X2P=1, input rise.

## Against the kit's own cells on the same bench

The kit cells above wired as `sg13g2_nand2_1 Y=n1 A=X1 B=A; sg13g2_o21ai_1 Y=n2 A1=ZP A2=B B1=X2P; sg13g2_nand2_1 Y=n3 A=n1 B=n2; sg13g2_inv_1 Y=PP A=n3` (VDD, VSS to the rails), each extracted by Magic as this cell is and abutted (no wiring between them), characterized by the same engine at the same point under the worst side state per edge, their pins driven as ours are. Each entry: ours / kit (ratio); below 1, ours is faster or lower.

| typ_1p20V_25C | rise | fall |
|---|---|---|
| A -> PP delay, ns | 0.4427 / 0.3939 (1.12) | 0.3680 / 0.3535 (1.04) |
| B -> PP delay, ns | 0.5048 / 0.4802 (1.05) | 0.3813 / 0.3577 (1.07) |
| X1 -> PP delay, ns | 0.4289 / 0.3813 (1.12) | 0.3654 / 0.3535 (1.03) |
| X2P -> PP delay, ns | 0.4481 / 0.4174 (1.07) | 0.3876 / 0.3709 (1.04) |
| ZP -> PP delay, ns | 0.4980 / 0.4737 (1.05) | 0.3943 / 0.3753 (1.05) |
| internal energy, fJ (worst arc) | 14.86 / 18.32 (0.81) | 12.64 / 15.56 (0.81) |
| leakage, pW (mean over input states) | 288.3 / 360.7 (0.80) | |
| input capacitance, fF | A 3.76 / 4.83 (0.78), B 3.83 / 5.28 (0.72), X1 3.99 / 5.07 (0.79), X2P 4.07 / 5.49 (0.74), ZP 3.62 / 4.88 (0.74) | |

| slow_1p08V_125C | rise | fall |
|---|---|---|
| A -> PP delay, ns | 0.6644 / 0.5886 (1.13) | 0.5704 / 0.5441 (1.05) |
| B -> PP delay, ns | 0.7534 / 0.7033 (1.07) | 0.5887 / 0.5541 (1.06) |
| X1 -> PP delay, ns | 0.6483 / 0.5749 (1.13) | 0.5627 / 0.5392 (1.04) |
| X2P -> PP delay, ns | 0.6754 / 0.6185 (1.09) | 0.5904 / 0.5651 (1.04) |
| ZP -> PP delay, ns | 0.7517 / 0.7044 (1.07) | 0.6059 / 0.5772 (1.05) |
| internal energy, fJ (worst arc) | 11.75 / 14.49 (0.81) | 9.97 / 12.24 (0.81) |
| leakage, pW (mean over input states) | 1256.9 / 1622.6 (0.77) | |
| input capacitance, fF | A 3.32 / 4.16 (0.80), B 3.25 / 4.56 (0.71), X1 3.48 / 4.43 (0.79), X2P 3.54 / 4.78 (0.74), ZP 3.21 / 4.30 (0.75) | |

| fast_1p32V_m40C | rise | fall |
|---|---|---|
| A -> PP delay, ns | 0.2954 / 0.2629 (1.12) | 0.2501 / 0.2421 (1.03) |
| B -> PP delay, ns | 0.3389 / 0.3313 (1.02) | 0.2578 / 0.2414 (1.07) |
| X1 -> PP delay, ns | 0.2842 / 0.2531 (1.12) | 0.2539 / 0.2477 (1.02) |
| X2P -> PP delay, ns | 0.2972 / 0.2839 (1.05) | 0.2706 / 0.2590 (1.04) |
| ZP -> PP delay, ns | 0.3283 / 0.3188 (1.03) | 0.2690 / 0.2555 (1.05) |
| internal energy, fJ (worst arc) | 19.32 / 23.78 (0.81) | 16.30 / 20.08 (0.81) |
| leakage, pW (mean over input states) | 659.6 / 873.8 (0.75) | |
| input capacitance, fF | A 4.10 / 5.29 (0.78), B 4.35 / 5.77 (0.75), X1 4.37 / 5.51 (0.79), X2P 4.39 / 5.92 (0.74), ZP 4.03 / 5.40 (0.75) | |

Views: CDL (hand-written), LEF, Verilog with specify (from the Liberty), Liberty per corner (ngspice on Magic's C-only extraction). Layout and sign-off: `make` (README.md).

Pictures: `make doc` draws the layout (ubs_mbedec_1_layout.png) and delay versus load per corner (ubs_mbedec_1__<corner>_delay.png) into build/doc/, beside this page; build/doc/index.md links every cell.
