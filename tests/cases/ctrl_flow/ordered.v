// the cells of ordered.sp, renamed, in the flow's netlist format
module akagate_ctrl (bal, en, gr, hold, pd, pr, prb, ps, psb, rdy, rst);
 output bal;
 input en;
 output gr;
 output hold;
 output pd;
 output pr;
 output prb;
 output ps;
 output psb;
 input rdy;
 input rst;
 wire _1_;
 wire _2_;
 sg13g2_inv_1 u1 (.Y(pd), .A(en));
 sg13g2_nand2b_1 u2 (.Y(hold), .B(en), .A_N(rst));
 sg13g2_nand3b_1 u3 (.B(en), .C(rdy), .Y(_1_), .A_N(rst));
 sg13g2_or2_2 u4 (.X(bal), .B(psb), .A(_1_));
 sg13g2_inv_4 u5 (.A(ps), .Y(psb));
 sg13g2_and2_2 u6 (.A(_1_), .B(pr), .X(gr));
 sg13g2_or2_1 u7 (.X(_2_), .B(gr), .A(_1_));
 sg13g2_nand2_2 u8 (.Y(prb), .A(psb), .B(_2_));
 sg13g2_inv_4 u9 (.A(prb), .Y(pr));
 sg13g2_nor2_2 u10 (.A(_1_), .B(pr), .Y(ps));
endmodule
