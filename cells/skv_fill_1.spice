* skv_fill_1: rails, bias line, wells and taps, no device
*.PININFO VDD:B VSS:B VBN:B
.subckt skv_fill_1 VDD VSS VBN
.ends skv_fill_1
