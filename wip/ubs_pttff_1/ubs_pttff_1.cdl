* ubs_pttff_1: a rising-edge flip-flop (Q = D at each CK rise): one pulse generator and one pulsed static latch,
* after the pulse-triggered TSPC flip-flop (reference [9] of Chow & Wey): a schematic of our own, not the paper's.
* Written by hand; never derived from the layout. Generator and latch are subcircuits of their own so that banks of
* 8 or 16 latches can share one generator (its P and PB lines); this cell is one of each. Sizes: wip/ubs_pttff_1/DESIGN.md.
*
* ubs_pttff_pg, the generator, sized for one latch: CK -> three starved inverters (0.30 um, L = 0.18 um) -> CKDN,
* CK delayed and inverted; PB = NAND2(CK, CKDN) is low for about the chain's delay after each CK rise; P = !PB.
.SUBCKT ubs_pttff_pg CK P PB VDD VSS
*.PININFO CK:I P:O PB:O VDD:B VSS:B
MN1  C1   CK   VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.18u ng=1
MP1  C1   CK   VDD VDD sg13_lv_pmos m=1 w=0.3u l=0.18u ng=1
MN2  C2   C1   VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.18u ng=1
MP2  C2   C1   VDD VDD sg13_lv_pmos m=1 w=0.3u l=0.18u ng=1
MN3  CKDN C2   VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.18u ng=1
MP3  CKDN C2   VDD VDD sg13_lv_pmos m=1 w=0.3u l=0.18u ng=1
MN4  PB   CK   N1  VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN5  N1   CKDN VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP4  PB   CK   VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
MP5  PB   CKDN VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
MN6  P    PB   VSS VSS sg13_lv_nmos m=1 w=0.55u l=0.13u ng=1
MP6  P    PB   VDD VDD sg13_lv_pmos m=1 w=0.84u l=0.13u ng=1
.ENDS
*
* ubs_pttff_pl, the pulsed latch, static: D -> D1 -> DI (two inverters: D's only load, and a delay that keeps hold
* under CK->Q); a clocked inverter (P on its NMOS, PB on its PMOS, next to X) writes X = !D while the pulse is high;
* Q = !X, the output inverter; XB = !X drives a clocked keeper (PB on its NMOS, P on its PMOS, next to the rails)
* that closes the loop while the pulse is low. X is the storage node; Q is driven by an inverter at every time.
.SUBCKT ubs_pttff_pl D P PB Q VDD VSS
*.PININFO D:I P:I PB:I Q:O VDD:B VSS:B
MN10 D1   D    VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP10 D1   D    VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
MN11 DI   D1   VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP11 DI   D1   VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
MN12 N3   DI   VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN13 X    P    N3  VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP12 N2   DI   VDD VDD sg13_lv_pmos m=1 w=1.0u l=0.13u ng=1
MP13 X    PB   N2  VDD sg13_lv_pmos m=1 w=1.0u l=0.13u ng=1
MN14 XB   X    VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP14 XB   X    VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
MN15 X    XB   N5  VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MN16 N5   PB   VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MP15 X    XB   N4  VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
MP16 N4   P    VDD VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
MN17 Q    X    VSS VSS sg13_lv_nmos m=1 w=0.55u l=0.13u ng=1
MP17 Q    X    VDD VDD sg13_lv_pmos m=1 w=0.84u l=0.13u ng=1
.ENDS
*
* ubs_pttff_1: one generator and one latch.
.SUBCKT ubs_pttff_1 Q D CK VDD VSS
*.PININFO D:I CK:I Q:O VDD:B VSS:B
XG   CK   P    PB   VDD VSS ubs_pttff_pg
XL   D    P    PB   Q   VDD VSS ubs_pttff_pl
.ENDS
