* ubs_stdcell: the schematics of every cell of urboothslice, merged by ubs.views.library from their cells/<cell>/<cell>.cdl.
* ubs_mbedec_1: levelized MBE decoder, equation (1) of Chow & Wey.
*   PP = !(X1&A | X2P&(ZP|B)), as three stages:
*   n1 = NAND2(X1, A); n2 = OAI21(ZP, B; X2P); n3 = NAND2(n1, n2); PP = INV(n3)
* Written by hand; never derived from the layout. Stack nodes: s1 (NAND2 n1), s2 (OAI21 NMOS),
* p2 (OAI21 PMOS), s3 (NAND2 n3); CDL is case-insensitive, so none is named like a pin.
.SUBCKT ubs_mbedec_1 PP A B X1 X2P ZP VDD VSS
*.PININFO A:I B:I X1:I X2P:I ZP:I PP:O VDD:B VSS:B
* stage 1a: n1 = NAND2(X1, A)
MPA    n1  A   VDD VDD sg13_lv_pmos m=1 w=0.88u l=0.13u ng=1
MPX1   n1  X1  VDD VDD sg13_lv_pmos m=1 w=0.88u l=0.13u ng=1
MNA    s1  A   VSS VSS sg13_lv_nmos m=1 w=0.66u l=0.13u ng=1
MNX1   n1  X1  s1  VSS sg13_lv_nmos m=1 w=0.66u l=0.13u ng=1
* stage 1b: n2 = OAI21(ZP, B; X2P) = !((ZP|B) & X2P)
MPX2P  n2  X2P VDD VDD sg13_lv_pmos m=1 w=0.88u l=0.13u ng=1
MPZP   p2  ZP  VDD VDD sg13_lv_pmos m=1 w=0.88u l=0.13u ng=1
MPB    n2  B   p2  VDD sg13_lv_pmos m=1 w=0.88u l=0.13u ng=1
MNZP   s2  ZP  VSS VSS sg13_lv_nmos m=1 w=0.66u l=0.13u ng=1
MNB    s2  B   VSS VSS sg13_lv_nmos m=1 w=0.66u l=0.13u ng=1
MNX2P  n2  X2P s2  VSS sg13_lv_nmos m=1 w=0.66u l=0.13u ng=1
* stage 2: n3 = NAND2(n1, n2)
MPN1   n3  n1  VDD VDD sg13_lv_pmos m=1 w=0.88u l=0.13u ng=1
MPN2   n3  n2  VDD VDD sg13_lv_pmos m=1 w=0.88u l=0.13u ng=1
MNN2   s3  n2  VSS VSS sg13_lv_nmos m=1 w=0.66u l=0.13u ng=1
MNN1   n3  n1  s3  VSS sg13_lv_nmos m=1 w=0.66u l=0.13u ng=1
* stage 3: output inverter
MPINV  PP  n3  VDD VDD sg13_lv_pmos m=1 w=0.88u l=0.13u ng=1
MNINV  PP  n3  VSS VSS sg13_lv_nmos m=1 w=0.66u l=0.13u ng=1
.ENDS

* ubs_xor2c_1: Vesterbacka's 6-transistor XOR/XNOR with complementary outputs (reference [11] of Chow & Wey).
*   X = A^B from two PMOS passes, restored low by an NMOS gated by XN;
*   XN = !(A^B) from two NMOS passes, restored high by a PMOS gated by X.
* Written by hand; never derived from the layout. Ratioed: the restoring devices fight the passes.
* Sizes: the fastest set the 6-site layout draws that still restores full swing at every swing corner with a
* 0.1 um margin each way on each restoring device (a schematic and extracted sweep; window in the datasheet).
.SUBCKT ubs_xor2c_1 X XN A B VDD VSS
*.PININFO A:I B:I X:O XN:O VDD:B VSS:B
* X: PMOS passes (gate A passes B, gate B passes A) and the restoring pull-down
MPA    X   A   B   VDD sg13_lv_pmos m=1 w=1.0u l=0.13u ng=1
MPB    X   B   A   VDD sg13_lv_pmos m=1 w=1.0u l=0.13u ng=1
MNR    X   XN  VSS VSS sg13_lv_nmos m=1 w=0.62u l=0.13u ng=1
* XN: NMOS passes (same pairing) and the restoring pull-up
MNA    XN  A   B   VSS sg13_lv_nmos m=1 w=0.85u l=0.13u ng=1
MNB    XN  B   A   VSS sg13_lv_nmos m=1 w=0.85u l=0.13u ng=1
MPR    XN  X   VDD VDD sg13_lv_pmos m=1 w=1.0u l=0.13u ng=1
.ENDS
