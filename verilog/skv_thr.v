`timescale 1ns/1ps

// Current-mode cell: OUT and OUT_N sink currents, which no logic level describes.
module skv_thr (IN, REF, OUT, OUT_N, VDD, VSS, VBN);
  input IN;
  input REF;
  output OUT;
  output OUT_N;
  inout VDD;
  inout VSS;
  input VBN;
endmodule
