* ubs_mberec_1: glitch-free MBE recoder of Chow & Wey (Table 1, Figure 2), issue 7.
*   NEG = Y2I1; X1 = Y2I ^ Y2IM1; X2P = !X1; ZP = !(Y2I1 ^ Y2I).
*   Two of Vesterbacka's 6-transistor XOR/XNOR blocks (the topology of ubs_xor2c_1), each output behind a
*   two-stage skewed buffer, NEG behind two inverters sized to arrive with them. The cell's worth is the spread
*   of its output arrival times: the row's decoders must see X1, X2P, ZP and NEG change together.
* Written by hand; never derived from the layout. Ratioed: the restoring devices fight the passes.
* A 6T block's output change to 1 is fast on both nodes (a PMOS pass brings a 1 to x, an NMOS pass a 0 to xn);
* its change to 0 waits for the restoring loop (x falls only to about |Vtp| through a PMOS pass, xn rises only to
* about VDD-Vtn through an NMOS pass). Each buffer's first stage is skewed to delay the fast edge and catch the
* slow one early (X1 path: high threshold on xa; X2P and ZP paths: low threshold on xna, xnb); its second stage
* drives the row (one ubs_mbedec_1 input per decoder, nine decoders, plus the row's wire).
* Sizes: a coordinate search on the schematic over typ and slow (README.md). Devices over 1.12 um (P) or
* 0.85 um (N) are drawn as two fingers (ng=2, w is the total). Internal nets: xa xna xb xnb x1b x2b zb na.
.SUBCKT ubs_mberec_1 NEG X1 X2P ZP Y2I1 Y2I Y2IM1 VDD VSS
*.PININFO Y2I1:I Y2I:I Y2IM1:I NEG:O X1:O X2P:O ZP:O VDD:B VSS:B
* block A, xa = Y2I^Y2IM1: PMOS passes (gate Y2I passes Y2IM1, gate Y2IM1 passes Y2I), restoring pull-down gated by xna
MPAA   xa  Y2I   Y2IM1 VDD sg13_lv_pmos m=1 w=1.0u  l=0.13u ng=1
MPBA   xa  Y2IM1 Y2I   VDD sg13_lv_pmos m=1 w=1.0u  l=0.13u ng=1
MNRA   xa  xna   VSS   VSS sg13_lv_nmos m=1 w=0.62u l=0.13u ng=1
* block A, xna = !(Y2I^Y2IM1): NMOS passes (same pairing), restoring pull-up gated by xa
MNAA   xna Y2I   Y2IM1 VSS sg13_lv_nmos m=1 w=0.85u l=0.13u ng=1
MNBA   xna Y2IM1 Y2I   VSS sg13_lv_nmos m=1 w=0.85u l=0.13u ng=1
MPRA   xna xa    VDD   VDD sg13_lv_pmos m=1 w=0.9u  l=0.13u ng=1
* block B, xb = Y2I1^Y2I: PMOS passes, restoring pull-down gated by xnb
MPAB   xb  Y2I1  Y2I   VDD sg13_lv_pmos m=1 w=1.0u  l=0.13u ng=1
MPBB   xb  Y2I   Y2I1  VDD sg13_lv_pmos m=1 w=1.0u  l=0.13u ng=1
MNRB   xb  xnb   VSS   VSS sg13_lv_nmos m=1 w=0.62u l=0.13u ng=1
* block B, xnb = !(Y2I1^Y2I): NMOS passes, restoring pull-up gated by xb
MNAB   xnb Y2I1  Y2I   VSS sg13_lv_nmos m=1 w=0.85u l=0.13u ng=1
MNBB   xnb Y2I   Y2I1  VSS sg13_lv_nmos m=1 w=0.85u l=0.13u ng=1
MPRB   xnb xb    VDD   VDD sg13_lv_pmos m=1 w=0.9u  l=0.13u ng=1
* X1 = BUF(xa): first stage high threshold (strong P: xa's slow fall seen early; weak N: xa's fast rise delayed)
MPX1A  x1b xa    VDD   VDD sg13_lv_pmos m=1 w=0.8u  l=0.13u ng=1
MNX1A  x1b xa    VSS   VSS sg13_lv_nmos m=1 w=0.2u  l=0.13u ng=1
MPX1   X1  x1b   VDD   VDD sg13_lv_pmos m=1 w=1.23u l=0.13u ng=2
MNX1   X1  x1b   VSS   VSS sg13_lv_nmos m=1 w=1.7u  l=0.13u ng=2
* X2P = BUF(xna): first stage low threshold (strong N: xna's slow rise seen early; weak P: xna's fast fall delayed)
MPX2A  x2b xna   VDD   VDD sg13_lv_pmos m=1 w=0.15u l=0.13u ng=1
MNX2A  x2b xna   VSS   VSS sg13_lv_nmos m=1 w=0.65u l=0.13u ng=1
MPX2P  X2P x2b   VDD   VDD sg13_lv_pmos m=1 w=2.24u l=0.13u ng=2
MNX2P  X2P x2b   VSS   VSS sg13_lv_nmos m=1 w=1.02u l=0.13u ng=2
* ZP = BUF(xnb): first stage low threshold, as X2P's
MPZPA  zb  xnb   VDD   VDD sg13_lv_pmos m=1 w=0.15u l=0.13u ng=1
MNZPA  zb  xnb   VSS   VSS sg13_lv_nmos m=1 w=0.85u l=0.13u ng=1
MPZP   ZP  zb    VDD   VDD sg13_lv_pmos m=1 w=2.24u l=0.13u ng=2
MNZP   ZP  zb    VSS   VSS sg13_lv_nmos m=1 w=0.85u l=0.13u ng=1
* NEG = BUF(Y2I1): a small first inverter sets the delay, the second drives nine XOR/XNOR inputs
MPN1   na  Y2I1  VDD   VDD sg13_lv_pmos m=1 w=0.31u l=0.13u ng=1
MNN1   na  Y2I1  VSS   VSS sg13_lv_nmos m=1 w=0.4u  l=0.13u ng=1
MPNEG  NEG na    VDD   VDD sg13_lv_pmos m=1 w=2.0u  l=0.13u ng=2
MNNEG  NEG na    VSS   VSS sg13_lv_nmos m=1 w=1.32u l=0.13u ng=2
.ENDS
