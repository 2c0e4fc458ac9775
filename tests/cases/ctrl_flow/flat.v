// the control logic as synthesis maps it with the phase modules flattened first:
// every phase is a plain function of the internal reset (here on net pr)
module akagate_ctrl (en, rst, rdy, pd, hold, gr, pr, prb, ps, psb, bal);
 input en;
 input rst;
 input rdy;
 output pd;
 output hold;
 output gr;
 output pr;
 output prb;
 output ps;
 output psb;
 output bal;
 sg13g2_nand2b_1 _0_ (.A_N(pr), .B(prb), .Y(psb));
 sg13g2_and2_2 _1_ (.A(pr), .B(pr), .X(gr));
 sg13g2_nand2b_1 _2_ (.A_N(pr), .B(prb), .Y(bal));
 sg13g2_inv_1 _3_ (.A(en), .Y(pd));
 sg13g2_inv_1 _4_ (.A(pr), .Y(prb));
 sg13g2_nand2b_1 _5_ (.A_N(rst), .B(en), .Y(hold));
 sg13g2_nand3b_1 _6_ (.A_N(rst), .B(en), .C(rdy), .Y(pr));
 sg13g2_nor2_2 _7_ (.A(pr), .B(pr), .Y(ps));
endmodule
