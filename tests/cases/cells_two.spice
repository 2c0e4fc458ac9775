* two cells with the kit's pin order (output first, supplies last), written for the generator's tests
.subckt cell_inv Y A VDD VSS
.ends cell_inv
.SUBCKT cell_nand2 Y A B VDD VSS
.ends cell_nand2
