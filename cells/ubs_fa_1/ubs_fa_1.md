# ubs_fa_1

The 14-transistor full adder of Chow & Wey's array (reference [11]): H = A^B and HN = !(A^B) from Vesterbacka's 6-transistor XOR/XNOR, S = H^CI from a transmission gate and two single devices, CO = H ? CI : A from two transmission gates. Ratioed and pass-transistor: A, B and CI drive sources and drains as well as gates, and S and CO are not restored (ubs_fa_2 is the drive a chain can use). 14 transistors, sg13_lv.

Function: `S = (A^B^CI)`, `CO = (A&B)|(A&CI)|(B&CI)`. Ports: S, CO, A, B, CI, VDD, VSS.

Area: 5.28 x 3.78 um = 19.96 um2 (11 sites).
The kit's sg13g2_a22oi_1 + sg13g2_inv_1 + sg13g2_nor2_1 + sg13g2_a21oi_1 + sg13g2_nor2_1 + sg13g2_nand3_1 take 12.96 x 3.78 um = 48.99 um2: this cell is 0.41x their area.

## Timing at input slew 0.3294 ns, load 0.0648 pF (ns)

| arc | sense | typ_1p20V_25C rise / fall | slow_1p08V_125C rise / fall | fast_1p32V_m40C rise / fall |
|---|---|---|---|---|
| A -> S | non_unate | 1.1696 / 1.0977 | 2.2026 / 2.0970 | 0.6763 / 0.5620 |
| A -> S when !B&!CI | positive_unate | 0.9311 / 1.0977 | 1.3266 / 2.0970 | 0.6763 / 0.5491 |
| A -> S when !B&CI | negative_unate | 1.0133 / 0.6917 | 1.8484 / 0.9942 | 0.5011 / 0.5384 |
| A -> S when B&!CI | negative_unate | 0.9085 / 0.9343 | 1.2977 / 1.7221 | 0.6547 / 0.4687 |
| A -> S when B&CI | positive_unate | 1.1696 / 0.7104 | 2.2026 / 1.0075 | 0.5945 / 0.5620 |
| B -> S | non_unate | 1.1590 / 1.0892 | 2.1770 / 2.0762 | 0.6689 / 0.5566 |
| B -> S when !A&!CI | positive_unate | 0.9194 / 1.0892 | 1.3072 / 2.0762 | 0.6689 / 0.5468 |
| B -> S when !A&CI | negative_unate | 1.0383 / 0.7006 | 1.8735 / 1.0086 | 0.5196 / 0.5446 |
| B -> S when A&!CI | negative_unate | 0.9220 / 0.9762 | 1.3178 / 1.7591 | 0.6635 / 0.4991 |
| B -> S when A&CI | positive_unate | 1.1590 / 0.7021 | 2.1770 / 0.9924 | 0.5913 / 0.5566 |
| CI -> S | non_unate | 0.7104 / 0.5283 | 1.0412 / 0.7703 | 0.4920 / 0.3990 |
| CI -> S when !A&!B | positive_unate | 0.2487 / 0.2413 | 0.3662 / 0.3430 | 0.1686 / 0.1703 |
| CI -> S when !A&B | negative_unate | 0.7100 / 0.5283 | 1.0407 / 0.7703 | 0.4919 / 0.3990 |
| CI -> S when A&!B | negative_unate | 0.7104 / 0.5282 | 1.0412 / 0.7700 | 0.4920 / 0.3989 |
| CI -> S when A&B | positive_unate | 0.2487 / 0.2413 | 0.3662 / 0.3429 | 0.1686 / 0.1703 |
| A -> CO | positive_unate | 0.6566 / 0.6059 | 1.1721 / 1.1028 | 0.3689 / 0.3430 |
| B -> CO | positive_unate | 0.6897 / 0.6307 | 1.2150 / 1.1373 | 0.4439 / 0.4278 |
| CI -> CO | positive_unate | 0.2640 / 0.2731 | 0.3913 / 0.3937 | 0.1828 / 0.1925 |

## Pins and power

| corner | C(A) fF | C(B) fF | C(CI) fF | leakage pW | internal energy per output edge, rise / fall fJ (worst arc) |
|---|---|---|---|---|---|
| typ_1p20V_25C | 71.77 | 41.49 | 72.47 | 291.7 | 60.32 / 59.47 |
| slow_1p08V_125C | 38.30 | 24.43 | 36.87 | 2027.6 | 40.98 / 39.99 |
| fast_1p32V_m40C | 113.33 | 61.70 | 119.18 | 464.5 | 92.25 / 91.76 |

## A path, timed two ways

A kit sg13g2_inv_2 drives each input, each output drives a kit sg13g2_inv_1 with 10 fF; OpenSTA with the kit's Liberty and ours against ngspice on the same path with this cell extracted, every arc, both edges; the gate is 5 % or 3 ps.

| corner | arcs x edges | worst STA - SPICE | where |
|---|---|---|---|
| typ_1p20V_25C | 36 | +545.0 ps (+333.26 %) | A->CO B=0 CI=1, input fall |
| slow_1p08V_125C | 36 | +861.0 ps (+342.75 %) | A->CO B=0 CI=1, input fall |

Worst delay into sg13g2_inv_1 + 5 fF at typ_1p20V_25C (SPICE, this cell's own stage, driven by sg13g2_inv_2): 459 ps, A->CO B=1 CI=0, input fall.

## Input capacitance of the pass pins

The pins below reach a source or drain: the output load shows at them through the pass devices. Their Liberty capacitance is the worst over the loads the outputs are claimed for (max_capacitance); per index load, at the reference slew, worst over states (fF):

| corner | pin | 1 fF | 23.4 fF | 39 fF | 64.8 fF | 108 fF | 180 fF | 300 fF | Liberty | through the pass devices |
|---|---|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | A | 20.7 | 21.4 | 26.6 | 33.2 | 40.7 | 47.9 | 53.8 | 71.8 | 71 % |
| typ_1p20V_25C | B | 15.1 | 20.9 | 26.1 | 32.7 | 40.2 | 47.3 | 53.2 | 41.5 | 64 % |
| typ_1p20V_25C | CI | 13.7 | 28.5 | 36.0 | 46.6 | 61.0 | 78.5 | 98.5 | 72.5 | 81 % |
| slow_1p08V_125C | A | 15.8 | 18.9 | 22.7 | 26.9 | 31.2 | 34.7 | 37.5 | 38.3 | 59 % |
| slow_1p08V_125C | B | 11.2 | 18.4 | 22.2 | 26.4 | 30.6 | 34.1 | 36.8 | 24.4 | 54 % |
| slow_1p08V_125C | CI | 12.5 | 24.1 | 30.3 | 38.6 | 48.7 | 59.6 | 70.6 | 36.9 | 66 % |
| fast_1p32V_m40C | A | 29.6 | 29.6 | 30.6 | 39.2 | 49.7 | 60.6 | 70.3 | 113.3 | 74 % |
| fast_1p32V_m40C | B | 24.0 | 24.3 | 30.1 | 38.7 | 49.2 | 60.1 | 69.7 | 61.7 | 61 % |
| fast_1p32V_m40C | CI | 14.1 | 34.2 | 43.9 | 56.6 | 75.0 | 99.0 | 127.5 | 119.2 | 88 % |

max_capacitance of every output (typ_1p20V_25C 0.18 pF, slow_1p08V_125C 0.0648 pF, fast_1p32V_m40C 0.3 pF): the largest index load whose output transition at the reference slew stays within the inputs' max_transition (the largest index slew). The share through the pass devices is the Liberty figure less the one at the smallest load.

## Chained in ripple

4 cells in ripple (CO of each into CI of the next), every input driven by a kit sg13g2_inv_1, each S and the last CO into a kit sg13g2_inv_1: 64 pseudo-random vectors (seed 9) and the full carry propagation (every stage propagating, CI0 0 -> 1 -> 0), each S and CO read at the end of its step against the sum a + b + ci, within 5 % of its rail. Delay: CI0 -> CO4 at 50 %/50 %. Slowest carry edge: the largest 20-80 % transition of any CO while the carry propagates.

| corner | vectors | worst level error, of VDD | CI0 -> CO delay rise / fall, ns | slowest carry edge, ns |
|---|---|---|---|---|
| typ_1p20V_25C | 67, all right | 0.12 % | 0.421 / 0.390 | 0.659 (CO4 rise) |
| slow_1p08V_125C | 67, all right | 0.13 % | 0.697 / 0.646 | 1.017 (CO4 rise) |
| fast_1p32V_m40C | 67, all right | 0.33 % | 0.259 / 0.248 | 0.428 (CO4 rise) |

Carry glitch: one cell, inputs driven as above, CO into a kit sg13g2_inv_1; every single-input change that leaves the majority alone, from every state (inputs A B CI); the largest move of CO toward the other rail, of VDD (stated, no limit).

| corner | 000->001 | 001->000 | 000->010 | 010->000 | 000->100 | 100->000 | 111->110 | 110->111 | 111->101 | 101->111 | 111->011 | 011->111 | worst |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | 1.2 % | 0.7 % | 10.1 % | 2.0 % | 86.7 % | 2.0 % | 2.1 % | 0.6 % | 12.4 % | 3.4 % | 88.1 % | 3.4 % | 88.1 % (111->011) |
| slow_1p08V_125C | 1.2 % | 0.6 % | 9.7 % | 2.0 % | 87.3 % | 2.1 % | 1.9 % | 0.6 % | 11.4 % | 3.1 % | 48.2 % | 3.2 % | 87.3 % (000->100) |
| fast_1p32V_m40C | 1.2 % | 0.7 % | 11.5 % | 2.2 % | 86.5 % | 2.3 % | 2.0 % | 0.7 % | 12.9 % | 3.5 % | 87.6 % | 3.6 % | 87.6 % (111->011) |

The same chain, propagating, timed by OpenSTA with the kit's Liberty and ours against ngspice: CI0 -> CO4, within 10 % (stated, not a gate for this cell).

| corner | STA rise / fall, ns | SPICE rise / fall, ns | STA - SPICE rise / fall |
|---|---|---|---|
| typ_1p20V_25C | 1.150 / 0.903 | 0.421 / 0.390 | +173.5 / +131.7 % |
| slow_1p08V_125C | 1.105 / 0.966 | 0.697 / 0.646 | +58.6 / +49.6 % |

## Output levels (a ratioed cell)

Every output settled in each input state reached from every other one (56 transitions, single and simultaneous), inputs driven by sg13g2_inv_1 and by sg13g2_inv_2, outputs at 0.3 pF (the most the Liberty claims) and at 0.001 pF; a level must be within 5 % of its rail. Mismatch: 50 samples of the kit's mos_*_mismatch sections per corner (seeds 1..), driven by sg13g2_inv_1. Glitch: the largest move of an output that keeps its value (simultaneous input changes). Restoring devices as drawn: pull_down None um, pull_up None um.

| corner | worst high, V (of VDD) | worst low, V | stuck | mismatch worst high / low, V | glitch peak, V (of VDD) | static current, nA |
|---|---|---|---|---|---|---|
| typ_1p20V_25C (mos_tt, 1.2 V, 25.0 C) | 1.2000 (100.0 %, S on 111->010) | 0.0000 (S on 110->101) | none | 1.1999 / 0.0001 | 1.211 (100.9 %, S on 001->100) | 0.343 |
| slow_1p08V_125C (mos_ss, 1.08 V, 125.0 C) | 1.0800 (100.0 %, S on 000->100) | 0.0000 (S on 110->101) | none | 1.0798 / 0.0001 | 1.087 (100.7 %, S on 001->100) | 2.409 |
| fast_1p32V_m40C (mos_ff, 1.32 V, -40.0 C) | 1.3200 (100.0 %, CO on 000->101) | 0.0000 (S on 110->011) | none | 1.3199 / 0.0001 | 1.327 (100.5 %, S on 001->100) | 0.412 |
| sf_hot (mos_sf, 1.08 V, 125.0 C) | 1.0799 (100.0 %, S on 101->100) | 0.0001 (S on 100->011) | none | 1.0798 / 0.0001 | 1.093 (101.2 %, S on 110->011) | 29.316 |
| sf_cold (mos_sf, 1.32 V, -40.0 C) | 1.3200 (100.0 %, S on 111->010) | 0.0000 (S on 110->011) | none | 1.3199 / 0.0001 | 1.336 (101.2 %, S on 110->011) | 0.109 |
| fs_hot (mos_fs, 1.08 V, 125.0 C) | 1.0799 (100.0 %, S on 011->100) | 0.0000 (S on 110->011) | none | 1.0797 / 0.0001 | 1.092 (101.1 %, S on 001->100) | 14.270 |
| fs_cold (mos_fs, 1.32 V, -40.0 C) | 1.3200 (100.0 %, S on 111->010) | 0.0000 (CO on 111->010) | none | 1.3199 / 0.0001 | 1.346 (101.9 %, S on 001->100) | 0.148 |

## Against the kit's own cells on the same bench

The kit cells above wired as `sg13g2_a22oi_1 A1=_1_ A2=_2_ B1=CO B2=_0_ Y=S; sg13g2_inv_1 A=B Y=_1_; sg13g2_nor2_1 A=CI B=A Y=_2_; sg13g2_a21oi_1 A1=CI A2=A B1=B Y=_3_; sg13g2_nor2_1 A=_2_ B=_3_ Y=CO; sg13g2_nand3_1 A=CI B=A C=B Y=_0_` (VDD, VSS to the rails), each extracted by Magic as this cell is and abutted (no wiring between them), characterized by the same engine at the same point under the worst side state per edge, their pins driven as ours are. Each entry: ours / kit (ratio); below 1, ours is faster or lower.

| typ_1p20V_25C | rise | fall |
|---|---|---|
| A -> S delay, ns | 1.1696 / 0.6735 (1.74) | 1.0977 / 0.5571 (1.97) |
| B -> S delay, ns | 1.1590 / 0.6400 (1.81) | 1.0892 / 0.5113 (2.13) |
| CI -> S delay, ns | 0.7104 / 0.6648 (1.07) | 0.5283 / 0.5582 (0.95) |
| A -> CO delay, ns | 0.6566 / 0.5964 (1.10) | 0.6059 / 0.4027 (1.50) |
| B -> CO delay, ns | 0.6897 / 0.5568 (1.24) | 0.6307 / 0.3656 (1.73) |
| CI -> CO delay, ns | 0.2640 / 0.5965 (0.44) | 0.2731 / 0.3937 (0.69) |
| internal energy, fJ (worst arc) | 60.32 / 29.76 (2.03) | 59.47 / 32.33 (1.84) |
| leakage, pW (mean over input states) | 291.7 / 557.2 (0.52) | |
| input capacitance, fF | A 71.77 / 11.79 (6.09), B 41.49 / 13.61 (3.05), CI 72.47 / 11.91 (6.09) | |

| slow_1p08V_125C | rise | fall |
|---|---|---|
| A -> S delay, ns | 2.2026 / 1.0143 (2.17) | 2.0970 / 0.8697 (2.41) |
| B -> S delay, ns | 2.1770 / 0.9676 (2.25) | 2.0762 / 0.7990 (2.60) |
| CI -> S delay, ns | 1.0412 / 1.0115 (1.03) | 0.7703 / 0.8658 (0.89) |
| A -> CO delay, ns | 1.1721 / 0.9070 (1.29) | 1.1028 / 0.5956 (1.85) |
| B -> CO delay, ns | 1.2150 / 0.8464 (1.44) | 1.1373 / 0.5466 (2.08) |
| CI -> CO delay, ns | 0.3913 / 0.9017 (0.43) | 0.3937 / 0.5922 (0.66) |
| internal energy, fJ (worst arc) | 40.98 / 23.12 (1.77) | 39.99 / 24.95 (1.60) |
| leakage, pW (mean over input states) | 2027.6 / 2386.5 (0.85) | |
| input capacitance, fF | A 38.30 / 10.56 (3.63), B 24.43 / 12.43 (1.97), CI 36.87 / 10.62 (3.47) | |

| fast_1p32V_m40C | rise | fall |
|---|---|---|
| A -> S delay, ns | 0.6763 / 0.4443 (1.52) | 0.5620 / 0.3839 (1.46) |
| B -> S delay, ns | 0.6689 / 0.4203 (1.59) | 0.5566 / 0.3514 (1.58) |
| CI -> S delay, ns | 0.4920 / 0.4321 (1.14) | 0.3990 / 0.3896 (1.02) |
| A -> CO delay, ns | 0.3689 / 0.3919 (0.94) | 0.3430 / 0.2806 (1.22) |
| B -> CO delay, ns | 0.4439 / 0.3641 (1.22) | 0.4278 / 0.2534 (1.69) |
| CI -> CO delay, ns | 0.1828 / 0.3979 (0.46) | 0.1925 / 0.2684 (0.72) |
| internal energy, fJ (worst arc) | 92.25 / 40.40 (2.28) | 91.76 / 43.54 (2.11) |
| leakage, pW (mean over input states) | 464.5 / 1340.2 (0.35) | |
| input capacitance, fF | A 113.33 / 12.70 (8.93), B 61.70 / 14.61 (4.22), CI 119.18 / 12.81 (9.30) | |

Views: CDL (hand-written), LEF, Verilog with specify (from the Liberty), Liberty per corner (ngspice on Magic's C-only extraction). Layout and sign-off: `make` (README.md).

Pictures: `make doc` draws the layout (ubs_fa_1_layout.png) and delay versus load per corner (ubs_fa_1__<corner>_delay.png) into build/doc/, beside this page; build/doc/index.md links every cell.
