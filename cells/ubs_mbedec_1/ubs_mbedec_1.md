# ubs_mbedec_1

Levelized MBE decoder of Chow & Wey, equation (1): n1 = NAND2(X1, A), n2 = OAI21(ZP, B; X2P), n3 = NAND2(n1, n2), PP = INV(n3). 16 transistors, sg13_lv. In the multiplier A and B are the XNOR of multiplicand bits j and j-1 with NEG.

Function: `PP = !((X1&A)|(X2P&(ZP|B)))`. Ports: PP, A, B, X1, X2P, ZP, VDD, VSS.

Area: 5.76 x 3.78 um = 21.77 um2 (12 sites).
The kit's sg13g2_nand2_1 + sg13g2_o21ai_1 + sg13g2_nand2_1 + sg13g2_inv_1 take 7.68 x 3.78 um = 29.03 um2: this cell is 0.75x their area.

## Timing at input slew 0.3294 ns, load 0.0648 pF (ns)

| arc | sense | typ_1p20V_25C rise / fall | slow_1p08V_125C rise / fall |
|---|---|---|---|
| A -> PP | negative_unate | 0.4435 / 0.3679 | 0.6643 / 0.5704 |
| B -> PP | negative_unate | 0.5049 / 0.3812 | 0.7536 / 0.5889 |
| X1 -> PP | negative_unate | 0.4293 / 0.3655 | 0.6483 / 0.5627 |
| X2P -> PP | negative_unate | 0.4485 / 0.3871 | 0.6754 / 0.5906 |
| ZP -> PP | negative_unate | 0.4982 / 0.3942 | 0.7519 / 0.6060 |

## Pins and power

| corner | C(A) fF | C(B) fF | C(X1) fF | C(X2P) fF | C(ZP) fF | leakage pW | internal energy per output edge, rise / fall fJ (worst arc) |
|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | 3.76 | 3.83 | 3.99 | 4.07 | 3.62 | 288.3 | 14.88 / 12.63 |
| slow_1p08V_125C | 3.32 | 3.25 | 3.48 | 3.53 | 3.21 | 1256.9 | 11.76 / 9.98 |

Views: CDL (hand-written), LEF, Verilog with specify (from the Liberty), Liberty per corner (ngspice on Magic's C-only extraction). Layout and sign-off: `make` (README.md).
