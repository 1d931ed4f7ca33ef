# ubs_mberec_1

Glitch-free MBE recoder of Chow & Wey (Table 1, Figure 2): NEG = Y2I1, X1 = Y2I^Y2IM1, X2P = !X1, ZP = !(Y2I1^Y2I). Two of Vesterbacka's 6-transistor XOR/XNOR blocks (block A on Y2I, Y2IM1; block B on Y2I1, Y2I), each output behind a two-stage skewed buffer and NEG behind a delay-matched two-inverter path, sized so the four select lines change together at the row load. Ratioed and pass-transistor: Y2I1, Y2I and Y2IM1 drive sources and drains as well as gates. 28 transistors, sg13_lv.

Function: `NEG = Y2I1`, `X1 = (Y2I^Y2IM1)`, `X2P = !(Y2I^Y2IM1)`, `ZP = !(Y2I1^Y2I)`. Ports: NEG, X1, X2P, ZP, Y2I1, Y2I, Y2IM1, VDD, VSS.

Area: 13.92 x 3.78 um = 52.62 um2 (29 sites).
The kit's sg13g2_xor2_1 + sg13g2_xnor2_1 + sg13g2_xnor2_1 + sg13g2_buf_1 take 13.44 x 3.78 um = 50.80 um2: this cell is 1.04x their area.

## Timing at input slew 0.3294 ns, load 0.0648 pF (ns)

| arc | sense | typ_1p20V_25C rise / fall | slow_1p08V_125C rise / fall | fast_1p32V_m40C rise / fall |
|---|---|---|---|---|
| Y2I1 -> NEG | positive_unate | 0.3032 / 0.4015 | 0.4408 / 0.5743 | 0.2112 / 0.2840 |
| Y2I -> X1 | non_unate | 0.5940 / 0.4733 | 0.8450 / 0.8523 | 0.4399 / 0.2554 |
| Y2I -> X1 when !Y2IM1 | positive_unate | 0.5940 / 0.4498 | 0.8450 / 0.8147 | 0.4399 / 0.2382 |
| Y2I -> X1 when Y2IM1 | negative_unate | 0.5771 / 0.4733 | 0.8160 / 0.8523 | 0.4288 / 0.2554 |
| Y2IM1 -> X1 | non_unate | 0.5815 / 0.4745 | 0.8169 / 0.8474 | 0.4374 / 0.2565 |
| Y2IM1 -> X1 when !Y2I | positive_unate | 0.5815 / 0.4404 | 0.8169 / 0.7877 | 0.4374 / 0.2364 |
| Y2IM1 -> X1 when Y2I | negative_unate | 0.5655 / 0.4745 | 0.7947 / 0.8474 | 0.4233 / 0.2565 |
| Y2I -> X2P | non_unate | 0.4878 / 0.6182 | 0.8753 / 0.9078 | 0.2623 / 0.4727 |
| Y2I -> X2P when !Y2IM1 | negative_unate | 0.4878 / 0.5657 | 0.8753 / 0.8547 | 0.2623 / 0.4297 |
| Y2I -> X2P when Y2IM1 | positive_unate | 0.4467 / 0.6182 | 0.7990 / 0.9078 | 0.2364 / 0.4727 |
| Y2IM1 -> X2P | non_unate | 0.4792 / 0.6002 | 0.8491 / 0.8746 | 0.2607 / 0.4646 |
| Y2IM1 -> X2P when !Y2I | negative_unate | 0.4792 / 0.5585 | 0.8491 / 0.8378 | 0.2607 / 0.4290 |
| Y2IM1 -> X2P when Y2I | positive_unate | 0.4464 / 0.6002 | 0.7920 / 0.8746 | 0.2371 / 0.4646 |
| Y2I1 -> ZP | non_unate | 0.4261 / 0.6142 | 0.7444 / 0.8972 | 0.2371 / 0.4740 |
| Y2I1 -> ZP when !Y2I | negative_unate | 0.4261 / 0.5725 | 0.7444 / 0.8604 | 0.2371 / 0.4382 |
| Y2I1 -> ZP when Y2I | positive_unate | 0.3938 / 0.6142 | 0.7013 / 0.8972 | 0.2099 / 0.4740 |
| Y2I -> ZP | non_unate | 0.4352 / 0.6316 | 0.7740 / 0.9294 | 0.2389 / 0.4817 |
| Y2I -> ZP when !Y2I1 | negative_unate | 0.4352 / 0.5778 | 0.7740 / 0.8748 | 0.2389 / 0.4387 |
| Y2I -> ZP when Y2I1 | positive_unate | 0.3942 / 0.6316 | 0.7103 / 0.9294 | 0.2097 / 0.4817 |

## Pins and power

| corner | C(Y2I1) fF | C(Y2I) fF | C(Y2IM1) fF | leakage pW | internal energy per output edge, rise / fall fJ (worst arc) |
|---|---|---|---|---|---|
| typ_1p20V_25C | 18.86 | 34.76 | 16.04 | 802.4 | 105.15 / 84.42 |
| slow_1p08V_125C | 13.43 | 22.88 | 10.99 | 4364.0 | 71.31 / 60.98 |
| fast_1p32V_m40C | 28.07 | 55.40 | 25.01 | 1458.7 | 162.35 / 88.73 |

## A path, timed two ways

A kit sg13g2_inv_2 drives each input, each output drives a kit sg13g2_inv_1 with 10 fF; OpenSTA with the kit's Liberty and ours against ngspice on the same path with this cell extracted, every arc, both edges; the gate is 5 % or 3 ps.

| corner | arcs x edges | worst STA - SPICE | where |
|---|---|---|---|
| typ_1p20V_25C | 42 | +88.8 ps (+27.54 %) | Y2I->X1 Y2I1=0 Y2IM1=1, input rise |
| slow_1p08V_125C | 40 | +81.3 ps (+16.37 %) | Y2I->X1 Y2I1=0 Y2IM1=1, input rise |

Worst delay into sg13g2_inv_1 + 5 fF at typ_1p20V_25C (SPICE, this cell's own stage, driven by sg13g2_inv_2): 386 ps, Y2I->X2P Y2I1=1 Y2IM1=0, input rise.

## Input capacitance of the pass pins

The pins below reach a source or drain: the output load shows at them through the pass devices. Their Liberty capacitance is the worst over the loads the outputs are claimed for (max_capacitance); per index load, at the reference slew, worst over states (fF):

| corner | pin | 1 fF | 23.4 fF | 39 fF | 64.8 fF | 108 fF | 180 fF | 300 fF | Liberty | through the pass devices |
|---|---|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | Y2I1 | 19.7 | 19.7 | 19.7 | 19.7 | 19.8 | 19.7 | 19.7 | 18.9 | -4 % |
| typ_1p20V_25C | Y2I | 37.2 | 37.2 | 37.2 | 37.2 | 37.4 | 37.3 | 37.3 | 34.8 | -7 % |
| typ_1p20V_25C | Y2IM1 | 17.1 | 17.1 | 17.1 | 17.2 | 17.1 | 17.1 | 17.1 | 16.0 | -7 % |
| slow_1p08V_125C | Y2I1 | 13.9 | 13.9 | 13.9 | 13.9 | 13.9 | 13.9 | 13.9 | 13.4 | -3 % |
| slow_1p08V_125C | Y2I | 24.3 | 24.4 | 24.4 | 24.4 | 24.3 | 24.3 | 24.3 | 22.9 | -6 % |
| slow_1p08V_125C | Y2IM1 | 11.6 | 11.6 | 11.6 | 11.6 | 11.6 | 11.6 | 11.6 | 11.0 | -6 % |
| fast_1p32V_m40C | Y2I1 | 30.2 | 30.3 | 30.4 | 30.4 | 30.4 | 30.4 | 30.4 | 28.1 | -8 % |
| fast_1p32V_m40C | Y2I | 61.7 | 61.7 | 61.7 | 61.6 | 61.5 | 61.1 | 60.6 | 55.4 | -11 % |
| fast_1p32V_m40C | Y2IM1 | 27.2 | 27.2 | 27.2 | 27.2 | 27.3 | 27.3 | 27.3 | 25.0 | -9 % |

max_capacitance of every output (typ_1p20V_25C 0.3 pF, slow_1p08V_125C 0.3 pF, fast_1p32V_m40C 0.3 pF): the largest index load whose output transition at the reference slew stays within the inputs' max_transition (the largest index slew). The share through the pass devices is the Liberty figure less the one at the smallest load.

## Arrival spread of the outputs

Every input transition (each single change from each state and every simultaneous one), inputs driven by sg13g2_inv_2, outputs at their row load (NEG 163.4 fF, X1 46.4 fF, X2P 46.4 fF, ZP 46.4 fF); per transition the outputs that change, their 50 % crossings from the transition's start; the spread is the latest minus the earliest. Glitch: the largest non-monotonic excursion of an output within a transition (glitch-free: at most 10 % of VDD on single-input changes).

| corner | worst spread, ps (transition) | arrivals there, ps | worst arrival, ps | glitch, single change, V (of VDD) | glitch, any change, V | kit composite spread, ps |
|---|---|---|---|---|---|---|
| typ_1p20V_25C | 115.0 (001->100) | NEG 400, X1 478, X2P 515, ZP 417 | 521 | 0.017 (1.4 %, 010->011) | 0.017 (010->111) | 299.1 (001->100) |
| slow_1p08V_125C | 305.5 (001->100) | NEG 612, X1 857, X2P 917, ZP 681 | 925 | 0.015 (1.4 %, 010->011) | 0.015 (010->111) | 459.3 (001->100) |
| fast_1p32V_m40C | 57.1 (100->110) | X1 274, X2P 296, ZP 239 | 315 | 0.019 (1.4 %, 010->011) | 0.019 (010->111) | 186.6 (001->100) |

`make doc` draws the worst transition's waveforms (ubs_mberec_1__<corner>_spread.png).

## Output levels (a ratioed cell)

Every output settled in each input state reached from every other one (56 transitions, single and simultaneous), inputs driven by sg13g2_inv_1 and by sg13g2_inv_2, outputs at 0.3 pF (the most the Liberty claims) and at 0.001 pF; a level must be within 5 % of its rail. Mismatch: 50 samples of the kit's mos_*_mismatch sections per corner (seeds 1..), driven by sg13g2_inv_1. Glitch: the largest move of an output that keeps its value (simultaneous input changes). Restoring devices as drawn: pull_down None um, pull_up None um.

| corner | worst high, V (of VDD) | worst low, V | stuck | mismatch worst high / low, V | glitch peak, V (of VDD) | static current, nA |
|---|---|---|---|---|---|---|
| typ_1p20V_25C (mos_tt, 1.2 V, 25.0 C) | 1.1999 (100.0 %, ZP on 011->000) | 0.0000 (X1 on 101->011) | none | 1.1999 / 0.0000 | 0.002 (0.2 %, X1 on 101->010) | 0.797 |
| slow_1p08V_125C (mos_ss, 1.08 V, 125.0 C) | 1.0799 (100.0 %, ZP on 011->000) | 0.0000 (NEG on 100->011) | none | 1.0799 / 0.0000 | 0.002 (0.2 %, X1 on 101->010) | 5.405 |
| fast_1p32V_m40C (mos_ff, 1.32 V, -40.0 C) | 1.3199 (100.0 %, ZP on 010->001) | 0.0000 (X1 on 101->011) | none | 1.3199 / 0.0000 | 0.002 (0.2 %, ZP on 010->101) | 1.240 |
| sf_hot (mos_sf, 1.08 V, 125.0 C) | 1.0799 (100.0 %, ZP on 011->000) | 0.0000 (ZP on 110->101) | none | 1.0799 / 0.0000 | 0.003 (0.2 %, ZP on 010->101) | 65.052 |
| sf_cold (mos_sf, 1.32 V, -40.0 C) | 1.3199 (100.0 %, ZP on 101->110) | 0.0000 (ZP on 110->101) | none | 1.3199 / 0.0000 | 0.002 (0.2 %, ZP on 010->101) | 0.354 |
| fs_hot (mos_fs, 1.08 V, 125.0 C) | 1.0800 (100.0 %, ZP on 100->000) | 0.0000 (X2P on 010->001) | none | 1.0799 / 0.0000 | 0.003 (0.2 %, X1 on 101->010) | 30.636 |
| fs_cold (mos_fs, 1.32 V, -40.0 C) | 1.3198 (100.0 %, ZP on 011->000) | 0.0000 (ZP on 110->101) | none | 1.3198 / 0.0000 | 0.003 (0.2 %, X1 on 101->010) | 0.451 |

## Against the kit's own cells on the same bench

The kit cells above wired as `sg13g2_xor2_1 X=X1 A=Y2I B=Y2IM1; sg13g2_xnor2_1 Y=X2P A=Y2I B=Y2IM1; sg13g2_xnor2_1 Y=ZP A=Y2I1 B=Y2I; sg13g2_buf_1 X=NEG A=Y2I1` (VDD, VSS to the rails), each extracted by Magic as this cell is and abutted (no wiring between them), characterized by the same engine at the same point under the worst side state per edge, their pins driven as ours are. Each entry: ours / kit (ratio); below 1, ours is faster or lower.

| typ_1p20V_25C | rise | fall |
|---|---|---|
| Y2I1 -> NEG delay, ns | 0.3032 / 0.3346 (0.91) | 0.4015 / 0.3039 (1.32) |
| Y2I -> X1 delay, ns | 0.5940 / 0.5629 (1.06) | 0.4733 / 0.4560 (1.04) |
| Y2IM1 -> X1 delay, ns | 0.5815 / 0.5515 (1.05) | 0.4745 / 0.4740 (1.00) |
| Y2I -> X2P delay, ns | 0.4878 / 0.5497 (0.89) | 0.6182 / 0.4580 (1.35) |
| Y2IM1 -> X2P delay, ns | 0.4792 / 0.5701 (0.84) | 0.6002 / 0.4505 (1.33) |
| Y2I1 -> ZP delay, ns | 0.4261 / 0.5490 (0.78) | 0.6142 / 0.4574 (1.34) |
| Y2I -> ZP delay, ns | 0.4352 / 0.5701 (0.76) | 0.6316 / 0.4512 (1.40) |
| internal energy, fJ (worst arc) | 105.15 / 41.78 (2.52) | 84.42 / 39.25 (2.15) |
| leakage, pW (mean over input states) | 802.4 / 649.3 (1.24) | |
| input capacitance, fF | Y2I1 18.86 / 11.54 (1.63), Y2I 34.76 / 22.43 (1.55), Y2IM1 16.04 / 15.52 (1.03) | |

| slow_1p08V_125C | rise | fall |
|---|---|---|
| Y2I1 -> NEG delay, ns | 0.4408 / 0.4963 (0.89) | 0.5743 / 0.4606 (1.25) |
| Y2I -> X1 delay, ns | 0.8450 / 0.8512 (0.99) | 0.8523 / 0.6711 (1.27) |
| Y2IM1 -> X1 delay, ns | 0.8169 / 0.8376 (0.98) | 0.8474 / 0.6783 (1.25) |
| Y2I -> X2P delay, ns | 0.8753 / 0.8060 (1.09) | 0.9078 / 0.6993 (1.30) |
| Y2IM1 -> X2P delay, ns | 0.8491 / 0.8151 (1.04) | 0.8746 / 0.6874 (1.27) |
| Y2I1 -> ZP delay, ns | 0.7444 / 0.8045 (0.93) | 0.8972 / 0.6988 (1.28) |
| Y2I -> ZP delay, ns | 0.7740 / 0.8159 (0.95) | 0.9294 / 0.6881 (1.35) |
| internal energy, fJ (worst arc) | 71.31 / 32.81 (2.17) | 60.98 / 30.80 (1.98) |
| leakage, pW (mean over input states) | 4364.0 / 3079.3 (1.42) | |
| input capacitance, fF | Y2I1 13.43 / 10.29 (1.31), Y2I 22.88 / 20.00 (1.14), Y2IM1 10.99 / 13.82 (0.80) | |

| fast_1p32V_m40C | rise | fall |
|---|---|---|
| Y2I1 -> NEG delay, ns | 0.2112 / 0.2260 (0.93) | 0.2840 / 0.2076 (1.37) |
| Y2I -> X1 delay, ns | 0.4399 / 0.3766 (1.17) | 0.2554 / 0.3342 (0.76) |
| Y2IM1 -> X1 delay, ns | 0.4374 / 0.3706 (1.18) | 0.2565 / 0.3598 (0.71) |
| Y2I -> X2P delay, ns | 0.2623 / 0.3752 (0.70) | 0.4727 / 0.3354 (1.41) |
| Y2IM1 -> X2P delay, ns | 0.2607 / 0.4037 (0.65) | 0.4646 / 0.3295 (1.41) |
| Y2I1 -> ZP delay, ns | 0.2371 / 0.3749 (0.63) | 0.4740 / 0.3349 (1.42) |
| Y2I -> ZP delay, ns | 0.2389 / 0.4036 (0.59) | 0.4817 / 0.3300 (1.46) |
| internal energy, fJ (worst arc) | 162.35 / 56.34 (2.88) | 88.73 / 51.83 (1.71) |
| leakage, pW (mean over input states) | 1458.7 / 1448.7 (1.01) | |
| input capacitance, fF | Y2I1 28.07 / 12.48 (2.25), Y2I 55.40 / 23.80 (2.33), Y2IM1 25.01 / 15.90 (1.57) | |

Views: CDL (hand-written), LEF, Verilog with specify (from the Liberty), Liberty per corner (ngspice on Magic's C-only extraction). Layout and sign-off: `make` (README.md).

Pictures: `make doc` draws the layout (ubs_mberec_1_layout.png) and delay versus load per corner (ubs_mberec_1__<corner>_delay.png) into build/doc/, beside this page; build/doc/index.md links every cell.
