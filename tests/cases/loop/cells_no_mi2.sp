* cells of the small top level, written here, with no MI2
.subckt tiny_bias VDD VSS VB VFG
XMI1 XD1 VB XT XT sg13_lv_pmos w=4u l=2u
XMI9 XD2 VFGD XT XT sg13_lv_pmos w=4u l=2u
+ as=1.36p
XRISO VFGD VFG VSS rppd w=2u l=7.7u
.ends tiny_bias
.subckt tiny_buf VDD VSS IN OTHER OUT VB VFG FB
XM OUT IN VSS VSS sg13_lv_nmos w=1u l=1u
.ends tiny_buf
.subckt tiny_net A B Y
R1 A Y 1k
R2 B Y 1k
.ends tiny_net
.subckt tiny_amp VDD VSS INP INN OUT VB
XM OUT INP VSS VSS sg13_lv_nmos w=1u l=1u
.ends tiny_amp
