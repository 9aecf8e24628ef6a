`timescale 1ns/1ps

// Current-mode cell: IN takes a current and T1 to T3 are levels against REF, which no logic level describes.
module skv_i2v (IN, T1, T2, T3, REF, VDD, VSS, VBN);
  input IN;
  output T1;
  output T2;
  output T3;
  output REF;
  inout VDD;
  inout VSS;
  input VBN;
endmodule
