`timescale 1ns / 1ps

module ctrl_reset_tb;
  logic en, rst, rdy;
  wire  pd, hold, gr, pr, prb, ps, psb, bal;
  int   unknowns = 0;

  akagate_ctrl dut (
    .en   (en),
    .rst  (rst),
    .rdy  (rdy),
    .pd   (pd),
    .hold (hold),
    .gr   (gr),
    .pr   (pr),
    .prb  (prb),
    .ps   (ps),
    .psb  (psb),
    .bal  (bal)
  );

  task automatic count(input string step);
    logic [7:0] outputs;
    int found;
    outputs = {pd, hold, gr, pr, prb, ps, psb, bal};
    found = 0;
    for (int i = 0; i < 8; i++)
      if ($isunknown(outputs[i])) found++;
    $display("step %-22s outputs %b, %0d unknown", step, outputs, found);
    unknowns += found;
  endtask

  initial begin
    // every input and every net of the interlock starts unknown
    en  = 1'bx;
    rst = 1'bx;
    rdy = 1'bx;
    force dut.reset = 1'bx;
    force dut.pd    = 1'bx;
    force dut.hold  = 1'bx;
    force dut.gr    = 1'bx;
    force dut.pr    = 1'bx;
    force dut.prb   = 1'bx;
    force dut.ps    = 1'bx;
    force dut.psb   = 1'bx;
    force dut.bal   = 1'bx;
    #10;
    release dut.reset;
    release dut.pd;
    release dut.hold;
    release dut.gr;
    release dut.pr;
    release dut.prb;
    release dut.ps;
    release dut.psb;
    release dut.bal;
    #10;

    // reset applied, then the wake
    en = 1'b0;  #100 count("en low");
    rst = 1'b1; #100 count("rst high");
    rdy = 1'b0; #100 count("rdy low");
    en = 1'b1;  #100 count("en high");
    rdy = 1'b1; #100 count("rdy high");
    rst = 1'b0; #100 count("rst low, released");

    // reset rising, by RST and then by EN and bias-ready
    rst = 1'b1; #100 count("rst high again");
    rst = 1'b0; #100 count("rst low again");
    en = 1'b0;  #100 count("en low again");
    rdy = 1'b0; #100 count("rdy low again");

    $display("unknowns = %0d", unknowns);
    $finish;
  end
endmodule
