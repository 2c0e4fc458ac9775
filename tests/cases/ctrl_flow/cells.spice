* the kit's pin order of the cells that the control-logic cases use, written for the tests
.subckt sg13g2_inv_1 Y A VDD VSS
.ends sg13g2_inv_1
.subckt sg13g2_inv_4 Y A VDD VSS
.ends sg13g2_inv_4
.subckt sg13g2_nand2b_1 Y A_N B VDD VSS
.ends sg13g2_nand2b_1
.subckt sg13g2_nand3b_1 Y A_N B C VDD VSS
.ends sg13g2_nand3b_1
.subckt sg13g2_and2_2 X A B VDD VSS
.ends sg13g2_and2_2
.subckt sg13g2_or2_1 X A B VDD VSS
.ends sg13g2_or2_1
.subckt sg13g2_or2_2 X A B VDD VSS
.ends sg13g2_or2_2
.subckt sg13g2_nand2_2 Y A B VDD VSS
.ends sg13g2_nand2_2
.subckt sg13g2_nor2_2 Y A B VDD VSS
.ends sg13g2_nor2_2
