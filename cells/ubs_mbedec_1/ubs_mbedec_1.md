# ubs_mbedec_1

Levelized MBE decoder of Chow & Wey, equation (1): n1 = NAND2(X1, A), n2 = OAI21(ZP, B; X2P), n3 = NAND2(n1, n2), PP = INV(n3). 16 transistors, sg13_lv. In the multiplier A and B are the XNOR of multiplicand bits j and j-1 with NEG.

Function: `PP = !((X1&A)|(X2P&(ZP|B)))`. Ports: PP, A, B, X1, X2P, ZP, VDD, VSS.

Area: 5.76 x 3.78 um = 21.77 um2 (12 sites).
The kit's sg13g2_nand2_1 + sg13g2_o21ai_1 + sg13g2_nand2_1 + sg13g2_inv_1 take 7.68 x 3.78 um = 29.03 um2: this cell is 0.75x their area.

## Timing at input slew 0.3294 ns, load 0.0648 pF (ns)

| arc | sense | typ_1p20V_25C rise / fall | slow_1p08V_125C rise / fall | fast_1p32V_m40C rise / fall |
|---|---|---|---|---|
| A -> PP | negative_unate | 0.4433 / 0.3676 | 0.6643 / 0.5704 | 0.2951 / 0.2499 |
| B -> PP | negative_unate | 0.5051 / 0.3808 | 0.7536 / 0.5887 | 0.3389 / 0.2576 |
| X1 -> PP | negative_unate | 0.4292 / 0.3653 | 0.6483 / 0.5627 | 0.2839 / 0.2538 |
| X2P -> PP | negative_unate | 0.4484 / 0.3868 | 0.6754 / 0.5904 | 0.2969 / 0.2703 |
| ZP -> PP | negative_unate | 0.4982 / 0.3940 | 0.7519 / 0.6059 | 0.3280 / 0.2688 |

## Pins and power

| corner | C(A) fF | C(B) fF | C(X1) fF | C(X2P) fF | C(ZP) fF | leakage pW | internal energy per output edge, rise / fall fJ (worst arc) |
|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | 3.76 | 3.83 | 3.99 | 4.07 | 3.62 | 288.3 | 14.86 / 12.64 |
| slow_1p08V_125C | 3.32 | 3.25 | 3.48 | 3.53 | 3.21 | 1256.9 | 11.75 / 9.98 |
| fast_1p32V_m40C | 4.10 | 4.35 | 4.38 | 4.39 | 4.03 | 659.6 | 19.23 / 16.24 |

## A path, timed two ways

A kit sg13g2_inv_2 drives each input, each output drives a kit sg13g2_inv_1 with 10 fF; OpenSTA with the kit's Liberty and ours against ngspice on the same path with this cell extracted, every arc, both edges; the gate is 5 % or 3 ps.

| corner | arcs x edges | worst STA - SPICE | where |
|---|---|---|---|
| typ_1p20V_25C | 14 | +4.8 ps (+2.21 %) | X2P->PP A=1 B=0 X1=0 ZP=1, input fall |
| slow_1p08V_125C | 14 | +6.3 ps (+1.89 %) | X2P->PP A=1 B=0 X1=0 ZP=1, input fall |

Worst delay into sg13g2_inv_1 + 5 fF at typ_1p20V_25C (SPICE, this cell's own stage, driven by sg13g2_inv_2): 186 ps, ZP->PP A=1 B=0 X1=0 X2P=1, input rise.

## Against the kit's own cells on the same bench

The kit cells above wired as `sg13g2_nand2_1 Y=n1 A=X1 B=A; sg13g2_o21ai_1 Y=n2 A1=ZP A2=B B1=X2P; sg13g2_nand2_1 Y=n3 A=n1 B=n2; sg13g2_inv_1 Y=PP A=n3` (VDD, VSS to the rails), each extracted by Magic as this cell is and abutted (no wiring between them), characterized by the same engine at the same point under the worst side state per edge, their pins driven as ours are. Each entry: ours / kit (ratio); below 1, ours is faster or lower.

| typ_1p20V_25C | rise | fall |
|---|---|---|
| A -> PP delay, ns | 0.4433 / 0.3939 (1.13) | 0.3676 / 0.3536 (1.04) |
| B -> PP delay, ns | 0.5051 / 0.4799 (1.05) | 0.3808 / 0.3577 (1.06) |
| X1 -> PP delay, ns | 0.4292 / 0.3813 (1.13) | 0.3653 / 0.3535 (1.03) |
| X2P -> PP delay, ns | 0.4484 / 0.4176 (1.07) | 0.3868 / 0.3707 (1.04) |
| ZP -> PP delay, ns | 0.4982 / 0.4738 (1.05) | 0.3940 / 0.3749 (1.05) |
| internal energy, fJ (worst arc) | 14.86 / 18.32 (0.81) | 12.64 / 15.58 (0.81) |
| leakage, pW (mean over input states) | 288.3 / 360.7 (0.80) | |
| input capacitance, fF | A 3.76 / 4.84 (0.78), B 3.83 / 5.30 (0.72), X1 3.99 / 5.07 (0.79), X2P 4.07 / 5.49 (0.74), ZP 3.62 / 4.88 (0.74) | |

| slow_1p08V_125C | rise | fall |
|---|---|---|
| A -> PP delay, ns | 0.6643 / 0.5885 (1.13) | 0.5704 / 0.5440 (1.05) |
| B -> PP delay, ns | 0.7536 / 0.7035 (1.07) | 0.5887 / 0.5541 (1.06) |
| X1 -> PP delay, ns | 0.6483 / 0.5749 (1.13) | 0.5627 / 0.5391 (1.04) |
| X2P -> PP delay, ns | 0.6754 / 0.6186 (1.09) | 0.5904 / 0.5652 (1.04) |
| ZP -> PP delay, ns | 0.7519 / 0.7046 (1.07) | 0.6059 / 0.5773 (1.05) |
| internal energy, fJ (worst arc) | 11.75 / 14.50 (0.81) | 9.98 / 12.26 (0.81) |
| leakage, pW (mean over input states) | 1256.9 / 1622.6 (0.77) | |
| input capacitance, fF | A 3.32 / 4.16 (0.80), B 3.25 / 4.55 (0.71), X1 3.48 / 4.43 (0.79), X2P 3.53 / 4.78 (0.74), ZP 3.21 / 4.30 (0.75) | |

| fast_1p32V_m40C | rise | fall |
|---|---|---|
| A -> PP delay, ns | 0.2951 / 0.2630 (1.12) | 0.2499 / 0.2422 (1.03) |
| B -> PP delay, ns | 0.3389 / 0.3311 (1.02) | 0.2576 / 0.2412 (1.07) |
| X1 -> PP delay, ns | 0.2839 / 0.2530 (1.12) | 0.2538 / 0.2478 (1.02) |
| X2P -> PP delay, ns | 0.2969 / 0.2835 (1.05) | 0.2703 / 0.2591 (1.04) |
| ZP -> PP delay, ns | 0.3280 / 0.3187 (1.03) | 0.2688 / 0.2551 (1.05) |
| internal energy, fJ (worst arc) | 19.23 / 23.80 (0.81) | 16.24 / 20.16 (0.81) |
| leakage, pW (mean over input states) | 659.6 / 873.8 (0.75) | |
| input capacitance, fF | A 4.10 / 5.29 (0.78), B 4.35 / 5.77 (0.75), X1 4.38 / 5.52 (0.79), X2P 4.39 / 5.92 (0.74), ZP 4.03 / 5.40 (0.75) | |

Views: CDL (hand-written), LEF, Verilog with specify (from the Liberty), Liberty per corner (ngspice on Magic's C-only extraction). Layout and sign-off: `make` (README.md).

Pictures: `make doc` draws the layout (ubs_mbedec_1_layout.png) and delay versus load per corner (ubs_mbedec_1__<corner>_delay.png) into build/doc/, beside this page; build/doc/index.md links every cell.
