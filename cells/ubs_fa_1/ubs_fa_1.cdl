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
