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
