`timescale 1ns/1ps

// Current-mode cell: IN takes 0 to 7 units and OUT sinks IN mod 4 units, which no logic level describes.
module skv_mod4 (IN, OUT, VDD, VSS, VBN);
  input IN;
  output OUT;
  inout VDD;
  inout VSS;
  input VBN;
endmodule
