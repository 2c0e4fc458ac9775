# Control logic bench (ctrl_sim)

The control logic (rtl/akagate_ctrl.sv) is checked around the amplifier's Verilog-A model by one command bench, `python3 scripts/ctrl_sim.py`. It runs scripts/model_params.py at tt in its own run folder for the model card, compiles the RTL with Verilator through ngspice's vlnggen script, and runs it inside ngspice through the d_cosim code model. The same command runs the Icarus reset test. Nothing passes to it from another bench. The cosimulation was first built on Icarus (d_cosim with "ivlng"), which lost RTL outputs (see the last section).

## Testbench

| Net | Connection |
|---|---|
| EN, RST | PWL sources through 500 ohm with 2 ns edges, 5 fF of logic input, an adc bridge at VDD/2 into the RTL |
| pd, hold, gr, pr, prb, ps, psb, bal | RTL outputs through dac bridges (0.5 ns edges), 1 kohm of driver and 0.3 pF of switch gates each |
| rdy | the model's bias-ready output (1 kohm inside the model), 5 fF, an adc bridge at VDD/2 into the RTL |
| INP, INN | the thermistor bridge of the wake bench, four 10 kohm resistors on their own excitation, 5 kohm at each input |
| REF | VDD/2 through 100 ohm |
| OUT | 2 pF to VSS and 100 kohm to REF |

prb and psb are not inputs of the model, but they are loaded and checked like the others. vlnggen lists a module's ports in an order of its own, so the RTL is wrapped in a module with one input vector (en, rst, rdy) and one output vector (pd to bal). The RTL's interlock has no delay of its own, and the logic simulator would hand every output to ngspice at the same instant. The bench therefore defines AKAGATE_GATE_DELAY as 2 ns for each assignment, so that each phase follows the one before it in time as the cells do. Synthesis and the reset test leave the macro empty. The 2 ns is a unit delay for ordering, not the cells' timing, which the flow's timing rows judge.

Each sequence runs twice, with the bridge at +15 mV and at -15 mV, as two ngspice runs side by side. Times are those of the EN and RST sources.

| Time | EN | RST | Case |
|---|---|---|---|
| 0.5 us, 1 us, 1.5 us | rises at 1 us | rises at 0.5 us, falls at 1.5 us | normal wake |
| 14 us | high | 100 ns pulse | short RST pulse |
| 25 us | 100 ns low pulse | low | short EN-low pulse |
| 36 us | falls, rises at 36.5 us | low | re-wake 0.5 us after EN falls |
| 48 us | falls, rises at 50 us | low | RST low at EN rising |
| 61 us to 63.5 us | falls at 61 us, rises at 62 us, falls at 63 us and rises at 63.5 us | high from 61.5 us to 62.5 us | EN falling and rising inside the ready delay |

## Checks

The bench forms the expected internal reset (RST or not EN or not bias-ready) from the analog EN, RST and rdy nets, and judges every change of it. The movements of gr, pr, prb, ps, psb and bal within 200 ns after a change belong to that change.

| Check | Passes when |
|---|---|
| release_order | at each release, gr falls, then pr falls and prb rises, then ps rises and psb falls, then bal falls, each exactly once and each phase after the last movement of the one before |
| reset_order | at each reset, ps falls and bal rises, then psb rises, then prb falls and pr rises, then gr rises |
| release_after_ready | no switch moves toward release between the previous change of the internal reset and this release, and rdy is high at every movement of the release |
| every_wake_released | one release for each of the six wakes |
| no_uncaused_switching | every movement belongs to a change of the internal reset |
| gates_with_plates_on_ref | at every movement of gr, pr is high, prb low, ps low and psb high |
| power_down_state | at 0.4 us every switch is in its reset state and pd and hold are high |
| requests | pd is not EN and hold is RST or not EN, on a 50 ns grid away from edges |
| complements | prb is not pr and psb is not ps, on the same grid |
| clean_levels | no output stays between 10 % and 90 % of VDD for more than 5 ns |
| final_gain | the normal wake's final value (mean of V(OUT) - V(REF) from 13 us to 14 us) gives a gain within the specification's 25.7 dB to 26.3 dB |
| settled | from 10 us after each wake's last EN or RST edge to the next edge, the output stays within 0.5 % of that final value |

The settled output is held to the model's own final value rather than to 20 (INP - INN), because the model carries the gain of the block runs. At tt that is 25.970 dB, 0.6 % under 20, which is outside the 0.5 % band while the gain row holds. The final_gain check holds the final value itself to the gain row. The first 0.2 us is left out of the checks, since every signal of the Verilator model starts at 0, and the interlock passes through a few glitches from that state before every output reaches its reset state, within 14 ns.

Each check is written with its result to ctrl_sim_checks.log in the run folder. A failed check is a figure. The command exits non-zero only when a tool or a simulation fails (ngspice printing an error, a missing or garbled waveform file, model_params.py failing, Icarus or Verilator failing).

## Reset test

benches/ctrl_reset_tb.sv starts with EN, RST and rdy unknown and every net of the interlock (the internal reset and all eight outputs) forced unknown for 10 ns. It then applies EN low, RST high and rdy low, then EN high, rdy high and RST low, then RST high and low again, EN low and rdy low. After each of these ten steps it counts the outputs that are x or z, and it prints the sum as unknowns. It runs on the RTL alone with no gate delay. No gate-level run was made. The tests in tests/test_ctrl_sim.py show that the count can fail: a copy of the RTL whose balance phase is a latch loaded only while ps is high gives 5 unknowns, and a copy with pd undriven gives 10 (tests/cases/ctrl_latch.patch, tests/cases/ctrl_undriven.patch).

## Results

`signoff sim signoff/akagate.toml ctrl_sim --corner tt --samples 0`, with the model card of that run (25.970 dB at tt):

| Figure | Value | Row |
|---|---|---|
| ctrl_sim.failures | 0 | logic_bench, at most 0 |
| ctrl_sim.checks | 82 | logic_bench_checks, at least 10 |
| ctrl_sim.unknowns | 0 | logic_unknowns, at most 0 |

Each of the two cosimulation runs took about 2.3 s (ngspice's own time), the model's block runs about 13 s and the Verilator build about 9 s. The whole `signoff sim` call used 31 s of CPU.

The figures moved as expected on copies of the RTL broken on purpose, each run by the same command with only the RTL replaced:

| Copy | Failures | Checks | Failed checks |
|---|---|---|---|
| balance released with the internal reset (bal = reset) | 12 | 82 | release_order at all six releases, both inputs |
| internal reset without bias-ready (reset = hold) | 34 | 86 | release_order, release_after_ready, reset_order at the short pulses, no_uncaused_switching, and the output after the RST and EN-low pulses 0.61 % to 0.66 % off its final value |

The second copy is the planted fault release_before_ready (tests/faults/ctrlsim.patch). Applied with `patch -p1` to a copy of the project, rebuilt with `make all` and run with the same `signoff sim` command in that copy, it gave the same 34 failures in 86 checks, so the row logic_bench is missed. The faults check of `signoff run` was not run for this note.

## Cosimulation notes

The first build ran the RTL in Icarus through d_cosim with simulation "ivlng", as in ngspice's own examples. It did not give dependable results, and the bench does not use it.

- With the default output delay of d_cosim (1 ns) and a maximum step of 1 ns, the first change of psb at the start (from unknown to 1, 8 ns into the run) was lost in some runs, so psb stayed low until the first release. Which runs lost it depended on the deck and not on the logic. One deck kept the change once an `eprint` command was added after the transient, or once the event history was kept (`esave all`), but another deck lost it with `esave all`. In a matrix of 24 runs with `esave all` (clean RTL and two broken copies, two model cards, both inputs, with and without `eprint`), 4 runs lost it.
- With a maximum step of 10 ns and a 1 ns gate delay, one run reported "time reversal" in the Icarus shim after a time step was retried just after rdy rose.
- With an output delay of 1 ps, which sends every output through the shortened time step of d_cosim, each of the 24 runs reported 72 to 115 time reversals.

The same 24 runs with the RTL built by Verilator gave identical failures for each logic and model card, with and without `eprint`, at maximum steps of 1 ns and 3 ns, and no message from the cosimulation. The release and reset movements came in the same order as in the Icarus runs. The bench keeps the maximum step at 1 ns, under the 2 ns gate delay, so that the crossings of successive phases are resolved.
