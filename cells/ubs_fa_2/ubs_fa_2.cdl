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
