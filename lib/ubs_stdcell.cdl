* ubs_stdcell: the schematics of every cell of urboothslice, merged by ubs.views.library from their cells/<cell>/<cell>.cdl.
* ubs_fa_1: the 14-transistor full adder around Vesterbacka's 6-transistor XOR/XNOR (reference [11] of Chow & Wey).
*   H = A^B, HN = !(A^B) from one 6T block (ubs_xor2c_1's topology);
*   S = H^CI from four devices: a transmission gate passing CI while H = 0, a PMOS gated by CI passing H,
*   an NMOS gated by CI passing HN; CO = H ? CI : A from two transmission gates.
* Written by hand; never derived from the layout. Ratioed and pass-transistor: A, B and CI reach sources and
* drains; S and CO are not restored (ubs_fa_2 buffers them).
.SUBCKT ubs_fa_1 S CO A B CI VDD VSS
*.PININFO A:I B:I CI:I S:O CO:O VDD:B VSS:B
* H: PMOS passes (gate A passes B, gate B passes A) and the restoring pull-down
MPA    H   A   B   VDD sg13_lv_pmos m=1 w=1.0u l=0.13u ng=1
MPB    H   B   A   VDD sg13_lv_pmos m=1 w=1.0u l=0.13u ng=1
MNR    H   HN  VSS VSS sg13_lv_nmos m=1 w=0.6u l=0.13u ng=1
* HN: NMOS passes (same pairing) and the restoring pull-up
MNA    HN  A   B   VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNB    HN  B   A   VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MPR    HN  H   VDD VDD sg13_lv_pmos m=1 w=1.0u l=0.13u ng=1
* S = H^CI: CI through a transmission gate while H = 0; H while CI = 0; HN while CI = 1
MNS    S   HN  CI  VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MPS    S   H   CI  VDD sg13_lv_pmos m=1 w=1.0u l=0.13u ng=1
MPH    S   CI  H   VDD sg13_lv_pmos m=1 w=1.0u l=0.13u ng=1
MNH    S   CI  HN  VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
* CO = H ? CI : A: two transmission gates on the carry node
MNC    CO  H   CI  VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MPC    CO  HN  CI  VDD sg13_lv_pmos m=1 w=1.0u l=0.13u ng=1
MNK    CO  HN  A   VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MPK    CO  H   A   VDD sg13_lv_pmos m=1 w=1.0u l=0.13u ng=1
.ENDS

* ubs_fa_2: ubs_fa_1's 14-transistor core with a restoring two-inverter buffer on each output (22 transistors).
*   The core forms SI = A^B^CI and CI's carry CC = H ? CI : A on internal nodes; each reaches its pin through two
*   inverters sized as sg13g2_buf_1's (0.55/0.84 um, then 0.74/1.12 um), so S and CO are driven from the rails
*   and a chain of cells keeps its edges. Written by hand; never derived from the layout.
.SUBCKT ubs_fa_2 S CO A B CI VDD VSS
*.PININFO A:I B:I CI:I S:O CO:O VDD:B VSS:B
* H: PMOS passes and the restoring pull-down
MPA    H   A   B   VDD sg13_lv_pmos m=1 w=1.0u l=0.13u ng=1
MPB    H   B   A   VDD sg13_lv_pmos m=1 w=1.0u l=0.13u ng=1
MNR    H   HN  VSS VSS sg13_lv_nmos m=1 w=0.6u l=0.13u ng=1
* HN: NMOS passes and the restoring pull-up
MNA    HN  A   B   VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNB    HN  B   A   VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MPR    HN  H   VDD VDD sg13_lv_pmos m=1 w=1.0u l=0.13u ng=1
* SI = H^CI
MNS    SI  HN  CI  VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MPS    SI  H   CI  VDD sg13_lv_pmos m=1 w=1.0u l=0.13u ng=1
MPH    SI  CI  H   VDD sg13_lv_pmos m=1 w=1.0u l=0.13u ng=1
MNH    SI  CI  HN  VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
* CC = H ? CI : A
MNC    CC  H   CI  VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MPC    CC  HN  CI  VDD sg13_lv_pmos m=1 w=1.0u l=0.13u ng=1
MNK    CC  HN  A   VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MPK    CC  H   A   VDD sg13_lv_pmos m=1 w=1.0u l=0.13u ng=1
* S buffer: SI -> SB -> S
MNS1   SB  SI  VSS VSS sg13_lv_nmos m=1 w=0.55u l=0.13u ng=1
MPS1   SB  SI  VDD VDD sg13_lv_pmos m=1 w=0.84u l=0.13u ng=1
MNS2   S   SB  VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MPS2   S   SB  VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
* CO buffer: CC -> CB -> CO
MNC1   CB  CC  VSS VSS sg13_lv_nmos m=1 w=0.55u l=0.13u ng=1
MPC1   CB  CC  VDD VDD sg13_lv_pmos m=1 w=0.84u l=0.13u ng=1
MNC2   CO  CB  VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MPC2   CO  CB  VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
.ENDS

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
