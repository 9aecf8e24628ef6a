`timescale 1ns/1ps

module skv_fill_2 (VDD, VSS, VBN);
  inout VDD;
  inout VSS;
  inout VBN;
endmodule
