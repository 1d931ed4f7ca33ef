// A one-bit full adder as a user writes it, for Yosys and ABC to map onto the kit's cells (the composition
// ubs_fa_1 and ubs_fa_2 are compared with: tests/fixtures/full_adder_abc_sg13g2.v).
module full_adder (input A, input B, input CI, output S, output CO);
  assign S = A ^ B ^ CI;
  assign CO = (A & B) | (A & CI) | (B & CI);
endmodule
