# Verilog-A model

model/akagate.va (module akagate_model) is a behavioural model of the analog part of the amplifier. It takes the control logic's phase outputs (pd, hold, gr, pr, ps, bal) as its switch inputs and gives bias-ready (rdy) back, so the same model runs with the control cells as transistors (spice/akagate_model.sp, subcircuit akagate_model_top) and with the RTL in co-simulation. OpenVAF compiles it (`make model`), and it uses continuous-time constructs only: every switch is a conductance scaled by tanh of its control voltage.

## Equations

| Part | Model |
|---|---|
| Bias | first-order rise to 1 with time constant t_start/ln 10 while EN is high, so the current is within 10 % of its final value t_start after EN |
| Ready delay | a state charged at rate 1/t_ready by the bias while HOLD is low and cleared by HOLD; rdy goes high at 1 |
| vfg | vfg_ratio times REF, scaled by the bias state, behind 2 kohm |
| Floating gates | Cs to the plus plate, Ca and Cc to the minus plates, Cb to REF, half the pair's gate capacitance cg between the two gates, and the reset switch (r_gate) to vfg |
| Plates | transmission gates of r_plate to REF (pr) and to the input, own output and other output (ps), 0.2 pF to VSS |
| Buffers | first stage tail tanh(gm vd / tail) into a Miller integrator cm_buf, with gm = 2 pi ugf_buf cm_buf, tail = slew_buf cm_buf and dc gain a0_buf; a second pole p2_buf; an output of r_out within the rails |
| Balance | while BAL is high the integrator follows the output, and the output rests at v_bal through 5 kohm, so that the plates share their charge with it at the release |
| Difference stage | R3, R4 and R5 of the network and its return switch; the same two-pole, slew-limited stage with a0_diff, ugf_diff, p2_diff and slew_diff |
| Supply | i_down plus (i_active - i_down) times the bias state |

r_plate (300 ohm), the plate parasitic, the vfg source resistance and the balance resistance are set values, not fitted. The plates move by millivolts in a nominal wake, so they shape the first tens of nanoseconds after the release only.

## Parameters

scripts/model_params.py takes every other parameter from block runs at the corner that signoff gives a command bench, through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, so the drawn buffer is the extracted one. The decks are in benches/model.

| Parameter | Run |
|---|---|
| t_start, t_ready, vfg_ratio | bias.sp: akagate_bias with its VBP and VFG loads, EN step and HOLD falling 0.5 us later |
| Cs, Ca, Cc, Cb, Miller capacitors | the cap_cmim units of the netlist summed by net pair, each unit's value from an AC run of one unit at the corner |
| cg, r_gate, a0_buf, supply currents | fgbuf_ac.sp: gates driven in antiphase in the reset state, open-loop dc gain with the gates pinned through 1e9 H |
| ugf_buf, p2_buf | fgbuf_loop.sp: one buffer closed at unity gain through its own Ca and Cc, fitted up to its -3 dB frequency |
| v_bal, slew_buf | fgbuf_tran.sp: one buffer sequenced by the control cells and the bias cell, a 0.25 V input step down and back |
| R3, R4, R5, return switch | rnet.sp: every port of akagate_rnet held by a source |
| a0_diff, supply currents | diffamp_ac.sp: open loop with the minus input pinned through 1e9 H |
| ugf_diff, p2_diff, slew_diff | diffamp_tran.sp: the stage in place with its network, closed-loop AC fitted up to its -3 dB frequency, and a 0.3 V step of the buffer outputs |

The unity-gain frequency and the second pole of each op-amp come from its closed-loop response in place, not from its open-loop response, because the network's own capacitance and the feedback capacitors shape the loop. With the difference stage fitted from its open loop the model woke 20 % later than the transistors at tt (5.86 us against 4.86 us), and with the buffers fitted from theirs it woke 11.3 % later at fast (4.45 us against 4.00 us).

## Agreement

`signoff sim signoff/akagate.toml model --corner C --samples 0` runs the block runs, the model's wake and the transistors' wake with the same deck (benches/model_wake.sp, the wake bench's bridge, sequence and load) at corner C, and computes both wake-up times with scripts/measure.py as the wake bench defines them.

| Corner | Model wake-up | Transistor wake-up | Error | Model gain | Transistor gain |
|---|---|---|---|---|---|
| tt | 4.669 us | 4.890 us | 4.5 % | 25.970 dB | 25.965 dB |
| slow | 8.542 us | 7.884 us | 8.4 % | 25.971 dB | 25.964 dB |
| fast | 4.097 us | 4.000 us | 2.4 % | 25.959 dB | 25.951 dB |

At slow the model is slower through the main settling, and the transistors have a slow tail of about 1 mV that the model lacks, so the two wake-up times agree partly by cancellation. The row model_agreement (at most 10 %) has 1.6 % to spare there.

## Planted fault

tests/faults/diffamp_miller_typo.patch types the outer Miller capacitor of the difference stage ten times too large. The block runs then give the stage a tenth of its bandwidth and slew rate, and the model's output is still outside its 0.1 % band at the end of the 13 us record at every corner, so model_wake_up reads 12 us against its 10 us limit (`signoff sim signoff/akagate.toml model --corner C --samples 0` in a patched copy after `make all`).

With the first version of the bench the fault stopped the run instead of failing the row. The difference stage's closed loop no longer showed a second-order term, so the two-pole fit gave no answer, and at slow its slew steps of 3 us were too short to complete. measure.closed_loop_fit now treats such a loop as first order, with its second pole a decade above the closed-loop bandwidth, and diffamp_tran.sp holds each step for 7 us. A wake still outside its band at the end of the record is given the whole record, as the wake bench gives it.
