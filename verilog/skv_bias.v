`timescale 1ns/1ps

module skv_bias (VDD, VSS, VBN);
  inout VDD;
  inout VSS;
  inout VBN;
endmodule
