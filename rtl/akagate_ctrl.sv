`timescale 1ns / 1ps

// Simulation only: the cosimulation bench defines AKAGATE_GATE_DELAY as one gate
// delay, so that the interlock orders its phases in time as the cells do. Synthesis
// and the reset test leave it empty.
`ifndef AKAGATE_GATE_DELAY
`define AKAGATE_GATE_DELAY
`endif

// Each phase waits for the decoded output of the one before it, so the phases
// are kept as separate modules: flattened, synthesis would reduce the
// interlock to plain functions of the internal reset and lose the ordering.

(* keep_hierarchy *)
module akagate_gate_phase (
  input  logic reset,
  input  logic plates_ref,
  output logic gate_reset
);
  assign `AKAGATE_GATE_DELAY gate_reset = reset & plates_ref;
endmodule

(* keep_hierarchy *)
module akagate_ref_phase (
  input  logic reset,
  input  logic gate_reset,
  input  logic plates_signal_n,
  output logic plates_ref_n
);
  assign `AKAGATE_GATE_DELAY plates_ref_n = ~((reset | gate_reset) & plates_signal_n);
endmodule

// pr follows prb, so that ps, which waits for pr, also waits for both halves
// of the REF switches to open
(* keep_hierarchy *)
module akagate_ref_complement (
  input  logic plates_ref_n,
  output logic plates_ref
);
  assign `AKAGATE_GATE_DELAY plates_ref = ~plates_ref_n;
endmodule

(* keep_hierarchy *)
module akagate_signal_phase (
  input  logic reset,
  input  logic plates_ref,
  output logic plates_signal
);
  assign `AKAGATE_GATE_DELAY plates_signal = ~(reset | plates_ref);
endmodule

(* keep_hierarchy *)
module akagate_signal_complement (
  input  logic plates_signal,
  output logic plates_signal_n
);
  assign `AKAGATE_GATE_DELAY plates_signal_n = ~plates_signal;
endmodule

// the balance opens only after psb has fallen, so that both halves of the plate
// switches already hold the plates on their signals
(* keep_hierarchy *)
module akagate_balance_phase (
  input  logic reset,
  input  logic plates_signal_n,
  output logic balance
);
  assign `AKAGATE_GATE_DELAY balance = reset | plates_signal_n;
endmodule

module akagate_ctrl (
  input  logic en,
  input  logic rst,
  input  logic rdy,
  output logic pd,
  output logic hold,
  output logic gr,
  output logic pr,
  output logic prb,
  output logic ps,
  output logic psb,
  output logic bal
);
  logic reset;

  // requests
  assign `AKAGATE_GATE_DELAY pd    = ~en;
  assign `AKAGATE_GATE_DELAY hold  = rst | ~en;
  assign `AKAGATE_GATE_DELAY reset = hold | ~rdy;

  // release order: gates, plates off REF, plates on signal, balance
  akagate_gate_phase u_gate (
    .reset      (reset),
    .plates_ref (pr),
    .gate_reset (gr)
  );

  akagate_ref_phase u_ref (
    .reset           (reset),
    .gate_reset      (gr),
    .plates_signal_n (psb),
    .plates_ref_n    (prb)
  );

  akagate_ref_complement u_ref_complement (
    .plates_ref_n (prb),
    .plates_ref   (pr)
  );

  akagate_signal_phase u_signal (
    .reset         (reset),
    .plates_ref    (pr),
    .plates_signal (ps)
  );

  akagate_signal_complement u_complement (
    .plates_signal   (ps),
    .plates_signal_n (psb)
  );

  akagate_balance_phase u_balance (
    .reset           (reset),
    .plates_signal_n (psb),
    .balance         (bal)
  );
endmodule
