# ubs_fa_2

ubs_fa_1's 14-transistor core (H = A^B from Vesterbacka's 6-transistor XOR/XNOR, the sum SI and the carry CC = H ? CI : A on pass devices) with a restoring two-inverter buffer on each output, so a chain keeps its edges. Ratioed and pass-transistor at its inputs: A, B and CI drive sources and drains as well as gates. 22 transistors, sg13_lv.

Function: `S = (A^B^CI)`, `CO = (A&B)|(A&CI)|(B&CI)`. Ports: S, CO, A, B, CI, VDD, VSS.

Area: 8.16 x 3.78 um = 30.84 um2 (17 sites).
The kit's sg13g2_a22oi_1 + sg13g2_inv_1 + sg13g2_nor2_1 + sg13g2_a21oi_1 + sg13g2_nor2_1 + sg13g2_nand3_1 take 12.96 x 3.78 um = 48.99 um2: this cell is 0.63x their area.

## Timing at input slew 0.3294 ns, load 0.0648 pF (ns)

| arc | sense | typ_1p20V_25C rise / fall | slow_1p08V_125C rise / fall | fast_1p32V_m40C rise / fall |
|---|---|---|---|---|
| A -> S | non_unate | 0.8579 / 0.7512 | 1.5314 / 1.3623 | 0.5380 / 0.4951 |
| A -> S when !B&!CI | positive_unate | 0.7215 / 0.7512 | 1.0097 / 1.3623 | 0.5380 / 0.3939 |
| A -> S when !B&CI | negative_unate | 0.7055 / 0.6050 | 1.2497 / 0.8592 | 0.3735 / 0.4684 |
| A -> S when B&!CI | negative_unate | 0.6972 / 0.6478 | 0.9742 / 1.1663 | 0.5195 / 0.3481 |
| A -> S when B&CI | positive_unate | 0.8579 / 0.6336 | 1.5314 / 0.8848 | 0.4484 / 0.4951 |
| B -> S | non_unate | 0.8585 / 0.7545 | 1.5250 / 1.3616 | 0.5326 / 0.4840 |
| B -> S when !A&!CI | positive_unate | 0.6977 / 0.7545 | 0.9729 / 1.3616 | 0.5221 / 0.3958 |
| B -> S when !A&CI | negative_unate | 0.7208 / 0.6148 | 1.2672 / 0.8738 | 0.3815 / 0.4760 |
| B -> S when A&!CI | negative_unate | 0.7167 / 0.6712 | 1.0011 / 1.1901 | 0.5326 / 0.3592 |
| B -> S when A&CI | positive_unate | 0.8585 / 0.6180 | 1.5250 / 0.8588 | 0.4497 / 0.4840 |
| CI -> S | non_unate | 0.4563 / 0.3825 | 0.6836 / 0.5866 | 0.3039 / 0.2662 |
| CI -> S when !A&!B | positive_unate | 0.3803 / 0.3407 | 0.5616 / 0.5120 | 0.2564 / 0.2332 |
| CI -> S when !A&B | negative_unate | 0.4560 / 0.3825 | 0.6831 / 0.5866 | 0.3037 / 0.2662 |
| CI -> S when A&!B | negative_unate | 0.4563 / 0.3824 | 0.6836 / 0.5864 | 0.3039 / 0.2661 |
| CI -> S when A&B | positive_unate | 0.3803 / 0.3406 | 0.5616 / 0.5119 | 0.2564 / 0.2332 |
| A -> CO | positive_unate | 0.7641 / 0.7186 | 1.3330 / 1.2787 | 0.4338 / 0.4084 |
| B -> CO | positive_unate | 0.7853 / 0.7314 | 1.3639 / 1.3008 | 0.4760 / 0.4725 |
| CI -> CO | positive_unate | 0.4084 / 0.3695 | 0.6029 / 0.5529 | 0.2752 / 0.2525 |

## Pins and power

| corner | C(A) fF | C(B) fF | C(CI) fF | leakage pW | internal energy per output edge, rise / fall fJ (worst arc) |
|---|---|---|---|---|---|
| typ_1p20V_25C | 24.16 | 15.15 | 16.07 | 500.8 | 91.54 / 90.94 |
| slow_1p08V_125C | 17.91 | 11.85 | 13.56 | 3081.8 | 65.18 / 64.19 |
| fast_1p32V_m40C | 33.96 | 23.75 | 18.72 | 857.4 | 132.83 / 132.67 |

## A path, timed two ways

A kit sg13g2_inv_2 drives each input, each output drives a kit sg13g2_inv_1 with 10 fF; OpenSTA with the kit's Liberty and ours against ngspice on the same path with this cell extracted, every arc, both edges; the gate is 5 % or 3 ps.

| corner | arcs x edges | worst STA - SPICE | where |
|---|---|---|---|
| typ_1p20V_25C | 34 | +448.0 ps (+183.84 %) | A->CO B=0 CI=1, input fall |
| slow_1p08V_125C | 34 | +821.4 ps (+212.84 %) | A->CO B=0 CI=1, input fall |

Worst delay into sg13g2_inv_1 + 5 fF at typ_1p20V_25C (SPICE, this cell's own stage, driven by sg13g2_inv_2): 665 ps, A->S B=1 CI=1, input fall.

## Input capacitance of the pass pins

The pins below reach a source or drain: the output load shows at them through the pass devices. Their Liberty capacitance is the worst over the loads the outputs are claimed for (max_capacitance); per index load, at the reference slew, worst over states (fF):

| corner | pin | 1 fF | 23.4 fF | 39 fF | 64.8 fF | 108 fF | 180 fF | 300 fF | Liberty | through the pass devices |
|---|---|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | A | 24.1 | 24.1 | 24.1 | 24.2 | 24.2 | 24.1 | 24.1 | 24.2 | 0 % |
| typ_1p20V_25C | B | 15.2 | 15.2 | 15.2 | 15.2 | 15.2 | 15.2 | 15.2 | 15.1 | -0 % |
| typ_1p20V_25C | CI | 16.6 | 16.6 | 16.6 | 16.6 | 16.6 | 16.6 | 16.6 | 16.1 | -3 % |
| slow_1p08V_125C | A | 17.9 | 17.9 | 17.9 | 17.9 | 17.9 | 17.9 | 17.9 | 17.9 | 0 % |
| slow_1p08V_125C | B | 12.0 | 12.0 | 12.0 | 12.0 | 12.0 | 12.0 | 12.0 | 11.8 | -2 % |
| slow_1p08V_125C | CI | 14.0 | 14.0 | 14.0 | 14.0 | 14.0 | 14.0 | 14.0 | 13.6 | -3 % |
| fast_1p32V_m40C | A | 34.1 | 34.2 | 34.2 | 34.1 | 34.1 | 34.2 | 34.2 | 34.0 | -0 % |
| fast_1p32V_m40C | B | 24.0 | 24.1 | 24.1 | 24.1 | 24.1 | 24.1 | 24.1 | 23.8 | -1 % |
| fast_1p32V_m40C | CI | 19.0 | 19.1 | 19.1 | 19.1 | 19.1 | 19.1 | 19.1 | 18.7 | -1 % |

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
| typ_1p20V_25C | 0.697 / 0.629 | 0.637 / 0.577 | +9.4 / +9.0 % |
| slow_1p08V_125C | 1.078 / 0.972 | 1.044 / 0.949 | +3.3 / +2.5 % |

## Output levels (a ratioed cell)

Every output settled in each input state reached from every other one (56 transitions, single and simultaneous), inputs driven by sg13g2_inv_1 and by sg13g2_inv_2, outputs at 0.3 pF (the most the Liberty claims) and at 0.001 pF; a level must be within 5 % of its rail. Mismatch: 50 samples of the kit's mos_*_mismatch sections per corner (seeds 1..), driven by sg13g2_inv_1. Glitch: the largest move of an output that keeps its value (simultaneous input changes). Restoring devices as drawn: pull_down None um, pull_up None um.

| corner | worst high, V (of VDD) | worst low, V | stuck | mismatch worst high / low, V | glitch peak, V (of VDD) | static current, nA |
|---|---|---|---|---|---|---|
| typ_1p20V_25C (mos_tt, 1.2 V, 25.0 C) | 1.1999 (100.0 %, S on 001->010) | 0.0000 (S on 111->011) | none | 1.1998 / 0.0001 | 1.270 (105.8 %, S on 000->101) | 0.517 |
| slow_1p08V_125C (mos_ss, 1.08 V, 125.0 C) | 1.0800 (100.0 %, S on 000->100) | 0.0000 (S on 111->011) | none | 1.0799 / 0.0001 | 1.145 (106.0 %, S on 000->101) | 3.386 |
| fast_1p32V_m40C (mos_ff, 1.32 V, -40.0 C) | 1.3199 (100.0 %, S on 111->010) | 0.0000 (S on 100->110) | none | 1.3198 / 0.0001 | 1.386 (105.0 %, S on 000->101) | 0.710 |
| sf_hot (mos_sf, 1.08 V, 125.0 C) | 1.0800 (100.0 %, CO on 010->110) | 0.0000 (CO on 011->001) | none | 1.0799 / 0.0001 | 1.134 (105.0 %, S on 000->101) | 40.945 |
| sf_cold (mos_sf, 1.32 V, -40.0 C) | 1.3199 (100.0 %, S on 000->010) | 0.0000 (S on 111->101) | none | 1.3198 / 0.0001 | 1.403 (106.3 %, S on 000->101) | 0.194 |
| fs_hot (mos_fs, 1.08 V, 125.0 C) | 1.0800 (100.0 %, S on 000->010) | 0.0000 (CO on 101->001) | none | 1.0799 / 0.0001 | 1.128 (104.4 %, S on 000->101) | 19.839 |
| fs_cold (mos_fs, 1.32 V, -40.0 C) | 1.3199 (100.0 %, S on 001->010) | 0.0000 (S on 001->101) | none | 1.3199 / 0.0001 | 1.395 (105.6 %, S on 000->101) | 0.262 |

## Against the kit's own cells on the same bench

The kit cells above wired as `sg13g2_a22oi_1 A1=_1_ A2=_2_ B1=CO B2=_0_ Y=S; sg13g2_inv_1 A=B Y=_1_; sg13g2_nor2_1 A=CI B=A Y=_2_; sg13g2_a21oi_1 A1=CI A2=A B1=B Y=_3_; sg13g2_nor2_1 A=_2_ B=_3_ Y=CO; sg13g2_nand3_1 A=CI B=A C=B Y=_0_` (VDD, VSS to the rails), each extracted by Magic as this cell is and abutted (no wiring between them), characterized by the same engine at the same point under the worst side state per edge, their pins driven as ours are. Each entry: ours / kit (ratio); below 1, ours is faster or lower.

| typ_1p20V_25C | rise | fall |
|---|---|---|
| A -> S delay, ns | 0.8579 / 0.6735 (1.27) | 0.7512 / 0.5571 (1.35) |
| B -> S delay, ns | 0.8585 / 0.6400 (1.34) | 0.7545 / 0.5113 (1.48) |
| CI -> S delay, ns | 0.4563 / 0.6648 (0.69) | 0.3825 / 0.5582 (0.69) |
| A -> CO delay, ns | 0.7641 / 0.5964 (1.28) | 0.7186 / 0.4027 (1.78) |
| B -> CO delay, ns | 0.7853 / 0.5568 (1.41) | 0.7314 / 0.3656 (2.00) |
| CI -> CO delay, ns | 0.4084 / 0.5965 (0.68) | 0.3695 / 0.3937 (0.94) |
| internal energy, fJ (worst arc) | 91.54 / 29.76 (3.08) | 90.94 / 32.33 (2.81) |
| leakage, pW (mean over input states) | 500.8 / 557.2 (0.90) | |
| input capacitance, fF | A 24.16 / 11.79 (2.05), B 15.15 / 13.61 (1.11), CI 16.07 / 11.91 (1.35) | |

| slow_1p08V_125C | rise | fall |
|---|---|---|
| A -> S delay, ns | 1.5314 / 1.0143 (1.51) | 1.3623 / 0.8697 (1.57) |
| B -> S delay, ns | 1.5250 / 0.9676 (1.58) | 1.3616 / 0.7990 (1.70) |
| CI -> S delay, ns | 0.6836 / 1.0115 (0.68) | 0.5866 / 0.8658 (0.68) |
| A -> CO delay, ns | 1.3330 / 0.9070 (1.47) | 1.2787 / 0.5956 (2.15) |
| B -> CO delay, ns | 1.3639 / 0.8464 (1.61) | 1.3008 / 0.5466 (2.38) |
| CI -> CO delay, ns | 0.6029 / 0.9017 (0.67) | 0.5529 / 0.5922 (0.93) |
| internal energy, fJ (worst arc) | 65.18 / 23.12 (2.82) | 64.19 / 24.95 (2.57) |
| leakage, pW (mean over input states) | 3081.8 / 2386.5 (1.29) | |
| input capacitance, fF | A 17.91 / 10.56 (1.70), B 11.85 / 12.43 (0.95), CI 13.56 / 10.62 (1.28) | |

| fast_1p32V_m40C | rise | fall |
|---|---|---|
| A -> S delay, ns | 0.5380 / 0.4443 (1.21) | 0.4951 / 0.3839 (1.29) |
| B -> S delay, ns | 0.5326 / 0.4203 (1.27) | 0.4840 / 0.3514 (1.38) |
| CI -> S delay, ns | 0.3039 / 0.4321 (0.70) | 0.2662 / 0.3896 (0.68) |
| A -> CO delay, ns | 0.4338 / 0.3919 (1.11) | 0.4084 / 0.2806 (1.46) |
| B -> CO delay, ns | 0.4760 / 0.3641 (1.31) | 0.4725 / 0.2534 (1.86) |
| CI -> CO delay, ns | 0.2752 / 0.3979 (0.69) | 0.2525 / 0.2684 (0.94) |
| internal energy, fJ (worst arc) | 132.83 / 40.40 (3.29) | 132.67 / 43.54 (3.05) |
| leakage, pW (mean over input states) | 857.4 / 1340.2 (0.64) | |
| input capacitance, fF | A 33.96 / 12.70 (2.67), B 23.75 / 14.61 (1.63), CI 18.72 / 12.81 (1.46) | |

Views: CDL (hand-written), LEF, Verilog with specify (from the Liberty), Liberty per corner (ngspice on Magic's C-only extraction). Layout and sign-off: `make` (README.md).

Pictures: `make doc` draws the layout (ubs_fa_2_layout.png) and delay versus load per corner (ubs_fa_2__<corner>_delay.png) into build/doc/, beside this page; build/doc/index.md links every cell.
