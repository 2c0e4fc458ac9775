* the interlocked control logic, written for the tests
.include LIBRARY
.subckt akagate_ctrl VDD VSS en rst rdy pd hold gr pr prb ps psb bal
x1 pd en VDD VSS sg13g2_inv_1
x2 hold rst en VDD VSS sg13g2_nand2b_1
x3 reset rst en rdy VDD VSS sg13g2_nand3b_1
x4 gr reset pr VDD VSS sg13g2_and2_2
x5 request reset gr VDD VSS sg13g2_or2_1
x6 prb psb request VDD VSS sg13g2_nand2_2
x7 pr prb VDD VSS sg13g2_inv_4
x8 ps reset pr VDD VSS sg13g2_nor2_2
x9 psb ps VDD VSS sg13g2_inv_4
x10 bal reset psb VDD VSS sg13g2_or2_2
.ends akagate_ctrl
