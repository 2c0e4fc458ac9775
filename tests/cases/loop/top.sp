* a small top level for the loop generator's tests, written here
.subckt tiny VDD VSS INP INN OUT
xbias VDD VSS vb vfg tiny_bias
xa1 VDD VSS INP o2 o1 vb vfg o1 tiny_buf
xa2 VDD VSS INN o1 o2 vb vfg o2 tiny_buf
xnet o1 o2 OUT tiny_net
xa3 VDD VSS o1 o2 OUT vb tiny_amp
cw_o1 o1 VSS 60f
cw_o2 o2 VSS 60f
cw_out OUT VSS 40f
.ends tiny
