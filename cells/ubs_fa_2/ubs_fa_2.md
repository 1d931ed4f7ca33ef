# ubs_fa_2

ubs_fa_1's 14-transistor core (H = A^B from Vesterbacka's 6-transistor XOR/XNOR, the sum SI and the carry CC = H ? CI : A on pass devices) with a restoring two-inverter buffer on each output, so a chain keeps its edges. Ratioed and pass-transistor at its inputs: A, B and CI drive sources and drains as well as gates. 22 transistors, sg13_lv.

Function: `S = (A^B^CI)`, `CO = (A&B)|(A&CI)|(B&CI)`. Ports: S, CO, A, B, CI, VDD, VSS.

Area: 8.16 x 3.78 um = 30.84 um2 (17 sites).
The kit's sg13g2_a22oi_1 + sg13g2_inv_1 + sg13g2_nor2_1 + sg13g2_a21oi_1 + sg13g2_nor2_1 + sg13g2_nand3_1 take 12.96 x 3.78 um = 48.99 um2: this cell is 0.63x their area.

## Timing at input slew 0.3294 ns, load 0.0648 pF (ns)

| arc | sense | typ_1p20V_25C rise / fall | slow_1p08V_125C rise / fall | fast_1p32V_m40C rise / fall |
|---|---|---|---|---|
| A -> S | non_unate | 0.8579 / 0.7511 | 1.5314 / 1.3625 | 0.5383 / 0.4956 |
| A -> S when !B&!CI | positive_unate | 0.7218 / 0.7511 | 1.0098 / 1.3625 | 0.5383 / 0.3940 |
| A -> S when !B&CI | negative_unate | 0.7054 / 0.6053 | 1.2497 / 0.8592 | 0.3733 / 0.4690 |
| A -> S when B&!CI | negative_unate | 0.6975 / 0.6476 | 0.9745 / 1.1662 | 0.5200 / 0.3481 |
| A -> S when B&CI | positive_unate | 0.8579 / 0.6337 | 1.5314 / 0.8848 | 0.4483 / 0.4956 |
| B -> S | non_unate | 0.8586 / 0.7544 | 1.5250 / 1.3618 | 0.5331 / 0.4845 |
| B -> S when !A&!CI | positive_unate | 0.6980 / 0.7544 | 0.9729 / 1.3618 | 0.5224 / 0.3959 |
| B -> S when !A&CI | negative_unate | 0.7208 / 0.6150 | 1.2674 / 0.8736 | 0.3816 / 0.4764 |
| B -> S when A&!CI | negative_unate | 0.7170 / 0.6711 | 1.0014 / 1.1900 | 0.5331 / 0.3592 |
| B -> S when A&CI | positive_unate | 0.8586 / 0.6183 | 1.5250 / 0.8589 | 0.4496 / 0.4845 |
| CI -> S | non_unate | 0.4567 / 0.3827 | 0.6838 / 0.5867 | 0.3043 / 0.2666 |
| CI -> S when !A&!B | positive_unate | 0.3804 / 0.3409 | 0.5617 / 0.5120 | 0.2563 / 0.2333 |
| CI -> S when !A&B | negative_unate | 0.4564 / 0.3827 | 0.6832 / 0.5867 | 0.3041 / 0.2666 |
| CI -> S when A&!B | negative_unate | 0.4567 / 0.3826 | 0.6838 / 0.5864 | 0.3043 / 0.2665 |
| CI -> S when A&B | positive_unate | 0.3804 / 0.3410 | 0.5617 / 0.5120 | 0.2566 / 0.2334 |
| A -> CO | positive_unate | 0.7642 / 0.7186 | 1.3332 / 1.2787 | 0.4342 / 0.4088 |
| B -> CO | positive_unate | 0.7855 / 0.7314 | 1.3640 / 1.3008 | 0.4762 / 0.4731 |
| CI -> CO | positive_unate | 0.4086 / 0.3697 | 0.6031 / 0.5529 | 0.2754 / 0.2527 |

## Pins and power

| corner | C(A) fF | C(B) fF | C(CI) fF | leakage pW | internal energy per output edge, rise / fall fJ (worst arc) |
|---|---|---|---|---|---|
| typ_1p20V_25C | 24.16 | 15.14 | 16.08 | 500.8 | 91.84 / 90.96 |
| slow_1p08V_125C | 17.90 | 11.86 | 13.55 | 3081.8 | 65.20 / 64.24 |
| fast_1p32V_m40C | 33.96 | 24.58 | 18.75 | 857.4 | 132.36 / 133.03 |

## A path, timed two ways

A kit sg13g2_inv_2 drives each input, each output drives a kit sg13g2_inv_1 with 10 fF; OpenSTA with the kit's Liberty and ours against ngspice on the same path with this cell extracted, every arc, both edges; the gate is 5 % or 3 ps.

| corner | arcs x edges | worst STA - SPICE | where |
|---|---|---|---|
| typ_1p20V_25C | 34 | +447.7 ps (+183.74 %) | A->CO B=0 CI=1, input fall |
| slow_1p08V_125C | 34 | +820.9 ps (+212.71 %) | A->CO B=0 CI=1, input fall |

Worst delay into sg13g2_inv_1 + 5 fF at typ_1p20V_25C (SPICE, this cell's own stage, driven by sg13g2_inv_2): 665 ps, A->S B=1 CI=1, input fall.

## Input capacitance of the pass pins

The pins below reach a source or drain: the output load shows at them through the pass devices. Their Liberty capacitance is the worst over the loads the outputs are claimed for (max_capacitance); per index load, at the reference slew, worst over states (fF):

| corner | pin | 1 fF | 23.4 fF | 39 fF | 64.8 fF | 108 fF | 180 fF | 300 fF | Liberty | through the pass devices |
|---|---|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | A | 24.1 | 24.2 | 24.2 | 24.2 | 24.2 | 24.2 | 24.2 | 24.2 | 0 % |
| typ_1p20V_25C | B | 15.2 | 15.2 | 15.2 | 15.2 | 15.2 | 15.2 | 15.2 | 15.1 | -0 % |
| typ_1p20V_25C | CI | 16.6 | 16.6 | 16.6 | 16.6 | 16.6 | 16.6 | 16.6 | 16.1 | -3 % |
| slow_1p08V_125C | A | 17.9 | 17.9 | 17.9 | 17.9 | 17.9 | 17.9 | 17.9 | 17.9 | -0 % |
| slow_1p08V_125C | B | 12.1 | 12.0 | 12.0 | 12.0 | 12.0 | 12.0 | 12.0 | 11.9 | -2 % |
| slow_1p08V_125C | CI | 14.0 | 14.0 | 14.0 | 14.0 | 14.0 | 14.0 | 14.0 | 13.5 | -3 % |
| fast_1p32V_m40C | A | 34.1 | 34.1 | 34.2 | 34.2 | 34.3 | 34.2 | 34.2 | 34.0 | -1 % |
| fast_1p32V_m40C | B | 24.1 | 24.1 | 24.1 | 24.1 | 25.8 | 24.1 | 24.1 | 24.6 | 2 % |
| fast_1p32V_m40C | CI | 19.0 | 19.1 | 19.1 | 19.2 | 19.1 | 19.2 | 19.2 | 18.7 | -1 % |

max_capacitance of every output (typ_1p20V_25C 0.3 pF, slow_1p08V_125C 0.3 pF, fast_1p32V_m40C 0.3 pF): the largest index load whose output transition at the reference slew stays within the inputs' max_transition (the largest index slew). The share through the pass devices is the Liberty figure less the one at the smallest load.

## Chained in ripple

4 cells in ripple (CO of each into CI of the next), every input driven by a kit sg13g2_inv_1, each S and the last CO into a kit sg13g2_inv_1: 64 pseudo-random vectors (seed 9) and the full carry propagation (every stage propagating, CI0 0 -> 1 -> 0), each S and CO read at the end of its step against the sum a + b + ci, within 5 % of its rail. Delay: CI0 -> CO4 at 50 %/50 %. Slowest carry edge: the largest 20-80 % transition of any CO while the carry propagates.

| corner | vectors | worst level error, of VDD | CI0 -> CO delay rise / fall, ns | slowest carry edge, ns |
|---|---|---|---|---|
| typ_1p20V_25C | 67, all right | 0.00 % | 0.637 / 0.577 | 0.059 (CO1 rise) |
| slow_1p08V_125C | 67, all right | 0.00 % | 1.044 / 0.949 | 0.087 (CO1 rise) |
| fast_1p32V_m40C | 67, all right | 0.01 % | 0.395 / 0.370 | 0.041 (CO1 rise) |

Carry glitch: one cell, inputs driven as above, CO into a kit sg13g2_inv_1; every single-input change that leaves the majority alone, from every state (inputs A B CI); the largest move of CO toward the other rail, of VDD (stated, no limit).

| corner | 000->001 | 001->000 | 000->010 | 010->000 | 000->100 | 100->000 | 111->110 | 110->111 | 111->101 | 101->111 | 111->011 | 011->111 | worst |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | 0.1 % | 0.1 % | 0.1 % | 0.1 % | 104.4 % | 0.1 % | 0.1 % | 0.1 % | 0.1 % | 0.1 % | 103.1 % | 0.1 % | 104.4 % (000->100) |
| slow_1p08V_125C | 0.1 % | 0.1 % | 0.1 % | 0.0 % | 104.6 % | 0.0 % | 0.1 % | 0.1 % | 0.1 % | 0.0 % | 0.1 % | 0.0 % | 104.6 % (000->100) |
| fast_1p32V_m40C | 0.1 % | 0.1 % | 0.1 % | 0.1 % | 103.7 % | 0.1 % | 0.1 % | 0.1 % | 0.1 % | 0.0 % | 102.6 % | 0.0 % | 103.7 % (000->100) |

The same chain, propagating, timed by OpenSTA with the kit's Liberty and ours against ngspice: CI0 -> CO4, within 10 % (a gate).

| corner | STA rise / fall, ns | SPICE rise / fall, ns | STA - SPICE rise / fall |
|---|---|---|---|
| typ_1p20V_25C | 0.698 / 0.629 | 0.637 / 0.577 | +9.5 / +9.0 % |
| slow_1p08V_125C | 1.078 / 0.972 | 1.044 / 0.949 | +3.2 / +2.5 % |

## Output levels (a ratioed cell)

Every output settled in each input state reached from every other one (56 transitions, single and simultaneous), inputs driven by sg13g2_inv_1 and by sg13g2_inv_2, outputs at 0.3 pF (the most the Liberty claims) and at 0.001 pF; a level must be within 5 % of its rail. Mismatch: 50 samples of the kit's mos_*_mismatch sections per corner (seeds 1..), driven by sg13g2_inv_1. Glitch: the largest move of an output that keeps its value (simultaneous input changes). Restoring devices as drawn: pull_down None um, pull_up None um.

| corner | worst high, V (of VDD) | worst low, V | stuck | mismatch worst high / low, V | glitch peak, V (of VDD) | static current, nA |
|---|---|---|---|---|---|---|
| typ_1p20V_25C (mos_tt, 1.2 V, 25.0 C) | 1.1999 (100.0 %, S on 001->010) | 0.0000 (S on 111->011) | none | 1.1999 / 0.0000 | 1.270 (105.8 %, S on 000->101) | 0.517 |
| slow_1p08V_125C (mos_ss, 1.08 V, 125.0 C) | 1.0800 (100.0 %, S on 000->100) | 0.0000 (S on 111->011) | none | 1.0800 / 0.0000 | 1.145 (106.0 %, S on 000->101) | 3.386 |
| fast_1p32V_m40C (mos_ff, 1.32 V, -40.0 C) | 1.3199 (100.0 %, S on 111->010) | 0.0000 (S on 100->110) | none | 1.3199 / 0.0000 | 1.386 (105.0 %, S on 000->101) | 0.710 |
| sf_hot (mos_sf, 1.08 V, 125.0 C) | 1.0800 (100.0 %, CO on 010->110) | 0.0000 (CO on 011->001) | none | 1.0800 / 0.0000 | 1.134 (105.0 %, S on 000->101) | 40.945 |
| sf_cold (mos_sf, 1.32 V, -40.0 C) | 1.3199 (100.0 %, S on 000->010) | 0.0000 (S on 111->101) | none | 1.3199 / 0.0000 | 1.403 (106.3 %, S on 000->101) | 0.194 |
| fs_hot (mos_fs, 1.08 V, 125.0 C) | 1.0800 (100.0 %, S on 000->010) | 0.0000 (CO on 101->001) | none | 1.0800 / 0.0000 | 1.128 (104.4 %, S on 000->101) | 19.839 |
| fs_cold (mos_fs, 1.32 V, -40.0 C) | 1.3199 (100.0 %, S on 001->010) | 0.0000 (S on 001->101) | none | 1.3199 / 0.0000 | 1.395 (105.6 %, S on 000->101) | 0.262 |

## Against the kit's own cells on the same bench

The kit cells above wired as `sg13g2_a22oi_1 A1=_1_ A2=_2_ B1=CO B2=_0_ Y=S; sg13g2_inv_1 A=B Y=_1_; sg13g2_nor2_1 A=CI B=A Y=_2_; sg13g2_a21oi_1 A1=CI A2=A B1=B Y=_3_; sg13g2_nor2_1 A=_2_ B=_3_ Y=CO; sg13g2_nand3_1 A=CI B=A C=B Y=_0_` (VDD, VSS to the rails), each extracted by Magic as this cell is and abutted (no wiring between them), characterized by the same engine at the same point under the worst side state per edge, their pins driven as ours are. Each entry: ours / kit (ratio); below 1, ours is faster or lower.

| typ_1p20V_25C | rise | fall |
|---|---|---|
| A -> S delay, ns | 0.8579 / 0.6735 (1.27) | 0.7511 / 0.5570 (1.35) |
| B -> S delay, ns | 0.8586 / 0.6401 (1.34) | 0.7544 / 0.5113 (1.48) |
| CI -> S delay, ns | 0.4567 / 0.6648 (0.69) | 0.3827 / 0.5582 (0.69) |
| A -> CO delay, ns | 0.7642 / 0.5966 (1.28) | 0.7186 / 0.4030 (1.78) |
| B -> CO delay, ns | 0.7855 / 0.5570 (1.41) | 0.7314 / 0.3659 (2.00) |
| CI -> CO delay, ns | 0.4086 / 0.5965 (0.68) | 0.3697 / 0.3940 (0.94) |
| internal energy, fJ (worst arc) | 91.84 / 29.72 (3.09) | 90.96 / 32.37 (2.81) |
| leakage, pW (mean over input states) | 500.8 / 557.2 (0.90) | |
| input capacitance, fF | A 24.16 / 11.82 (2.04), B 15.14 / 13.60 (1.11), CI 16.08 / 11.93 (1.35) | |

| slow_1p08V_125C | rise | fall |
|---|---|---|
| A -> S delay, ns | 1.5314 / 1.0144 (1.51) | 1.3625 / 0.8696 (1.57) |
| B -> S delay, ns | 1.5250 / 0.9676 (1.58) | 1.3618 / 0.7990 (1.70) |
| CI -> S delay, ns | 0.6838 / 1.0115 (0.68) | 0.5867 / 0.8658 (0.68) |
| A -> CO delay, ns | 1.3332 / 0.9071 (1.47) | 1.2787 / 0.5957 (2.15) |
| B -> CO delay, ns | 1.3640 / 0.8465 (1.61) | 1.3008 / 0.5468 (2.38) |
| CI -> CO delay, ns | 0.6031 / 0.9017 (0.67) | 0.5529 / 0.5923 (0.93) |
| internal energy, fJ (worst arc) | 65.20 / 23.13 (2.82) | 64.24 / 24.96 (2.57) |
| leakage, pW (mean over input states) | 3081.8 / 2386.5 (1.29) | |
| input capacitance, fF | A 17.90 / 10.57 (1.69), B 11.86 / 12.45 (0.95), CI 13.55 / 10.63 (1.27) | |

| fast_1p32V_m40C | rise | fall |
|---|---|---|
| A -> S delay, ns | 0.5383 / 0.4443 (1.21) | 0.4956 / 0.3841 (1.29) |
| B -> S delay, ns | 0.5331 / 0.4203 (1.27) | 0.4845 / 0.3519 (1.38) |
| CI -> S delay, ns | 0.3043 / 0.4321 (0.70) | 0.2666 / 0.3900 (0.68) |
| A -> CO delay, ns | 0.4342 / 0.3921 (1.11) | 0.4088 / 0.2809 (1.46) |
| B -> CO delay, ns | 0.4762 / 0.3645 (1.31) | 0.4731 / 0.2537 (1.86) |
| CI -> CO delay, ns | 0.2754 / 0.3979 (0.69) | 0.2527 / 0.2687 (0.94) |
| internal energy, fJ (worst arc) | 132.36 / 40.26 (3.29) | 133.03 / 43.83 (3.04) |
| leakage, pW (mean over input states) | 857.4 / 1340.2 (0.64) | |
| input capacitance, fF | A 33.96 / 12.70 (2.67), B 24.58 / 14.68 (1.67), CI 18.75 / 12.80 (1.47) | |

Views: CDL (hand-written), LEF, Verilog with specify (from the Liberty), Liberty per corner (ngspice on Magic's C-only extraction). Layout and sign-off: `make` (README.md).

Pictures: `make doc` draws the layout (ubs_fa_2_layout.png) and delay versus load per corner (ubs_fa_2__<corner>_delay.png) into build/doc/, beside this page; build/doc/index.md links every cell.
