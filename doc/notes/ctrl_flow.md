# Control logic drive, timing and flow

akagate_ctrl is ten sg13g2 standard cells, synthesised from rtl/akagate_ctrl.sv by scripts/synth_ctrl.ys and simulated in every analog bench as the kit's transistors (build/spice/akagate_ctrl.sp). Each phase is decoded from the previous phase's output, so the logic holds two combinational loops, one through gr, request, prb and pr, the other through psb, prb, pr and ps. On release (reset falls) gr falls, then prb rises and pr falls, then ps rises and psb falls, then bal falls. Reset rising reverses it: ps falls and bal rises, psb rises, prb falls and pr rises, then gr rises.

| Net | Cell | Function |
|---|---|---|
| pd | sg13g2_inv_1 | not en |
| hold | sg13g2_nand2b_1 | rst or not en |
| reset (internal) | sg13g2_nand3b_1 | hold or not rdy |
| gr | sg13g2_and2_2 | reset and pr |
| request (internal) | sg13g2_or2_1 | reset or gr |
| prb | sg13g2_nand2_2 | not (request and psb) |
| pr | sg13g2_inv_4 | not prb |
| ps | sg13g2_nor2_2 | not (reset or pr) |
| psb | sg13g2_inv_4 | not ps |
| bal | sg13g2_or2_2 | reset or psb |

pr is its own kept module after prb, so ps, which waits for pr, also waits for both halves of the REF switches. The phase modules keep their hierarchy through technology mapping and are flattened only afterwards.

## Drive of the switch lines

The load of each line was taken from the netlists: the gate devices of two akagate_fgbuf (schematic), akagate_bias and akagate_rnet (which has none on these lines), plus the line's cw_ wire estimate in spice/akagate.sp. The capacitance was measured once by hand in a scratch ngspice deck at tt (mos_tt, 1.2 V): every gate device of the line, with source and drain held at 0.6 V, 0 V or 1.2 V and the body on its rail, and the line ramped from 0 to 1.2 V, so that C is the integrated charge over 1.2 V. The deck was not kept. The SDC uses the largest of the three.

| Line | Gate devices | Gate area | Wire | C, source and drain at 0.6 V | C, largest | Cell | Cell limit (slow Liberty) |
|---|---|---|---|---|---|---|---|
| gr | 4 NMOS 4/0.13 (gate switches), 4 in akagate_bias (BOOST) | 2.53 um2 | 30 fF | 55 fF | 61 fF | sg13g2_and2_2 | 0.6 pF |
| pr | 6 NMOS 20/0.13 (REF plate switches) | 15.6 um2 | 40 fF | 162 fF | 206 fF | sg13g2_inv_4 | 1.2 pF |
| prb | 6 PMOS 40/0.13 (REF plate switches) | 31.2 um2 | 40 fF | 261 fF | 343 fF | sg13g2_nand2_2 | 0.6 pF |
| ps | 6 NMOS 20/0.13 (signal plate switches) | 15.6 um2 | 40 fF | 162 fF | 206 fF | sg13g2_nor2_2 | 0.3 pF |
| psb | 6 PMOS 40/0.13 (signal plate switches) | 31.2 um2 | 50 fF | 271 fF | 353 fF | sg13g2_inv_4 | 1.2 pF |
| bal | 2 NMOS 1/0.13 (balance switches) | 0.26 um2 | 20 fF | 23 fF | 23 fF | sg13g2_or2_2 | 0.6 pF |
| pd | 12 devices in akagate_bias | 8.39 um2 | 20 fF | 60 fF | 96 fF | sg13g2_inv_1 | 0.3 pF |
| hold | 1 NMOS 1/0.13 in akagate_bias | 0.13 um2 | 10 fF | 11 fF | 12 fF | sg13g2_nand2b_1 | 0.3 pF |

The rule is about 0.1 pF per unit of drive, at least x2 on a switch line and at most x4, because stronger cells leak more in power-down. prb and ps get the largest nand2 and nor2 of the library (x2). The library has no o21ai stronger than x1, so synthesis is told not to use sg13g2_o21ai_1 and prb becomes an or2 and a nand2_2. pd and hold carry at most a third of an x1 cell's limit, and their timing is set by the bias start-up (microseconds), so they stay x1. The cells are chosen in synthesis: after mapping, the cell driving each switch line is moved to its sized variant (chtype in scripts/synth_ctrl.ys), and a test fails if any switch line is driven by an x1 cell.

The control logic alone in power-down (en, rst and rdy low, ff, 1.32 V, 85 C, scratch deck) draws 57.3 nA from VDD, against 26.1 nA for the single-strength netlist. nand2_2 on prb accounts for 9.7 nA of it against a nand2_1, each inv_4 for 2.9 nA against an inv_2, and nor2_2, and2_2 and or2_2 for 1.4 to 1.7 nA each.

## Timing constraints

The logic has no clock. The SDC (scripts/ctrl_flow/akagate_ctrl.sdc) defines a virtual clock of 100 ns only to anchor zero input and output delays, gives every input the bench's 2 ns edge and every output its line load from the table above, and bounds every path with set_max_delay:

| From | To | Bound |
|---|---|---|
| en, rst, rdy | gr, pr, prb, ps, psb, bal | 10 ns |
| en, rst | pd, hold | 10 ns |

The wake-up budget allocates 0.01 us to the release at slow, and the architecture tolerates at most 50 ns for the switch chain, so the release chain (rdy to psb and rdy to bal) is bounded at 10 ns. The same bound holds the reset-rising order and the requests. set_timing_derate applies 0.95 early and 1.05 late. The hold check of each run compares the shortest path with the zero output delay, so its slack is the shortest path delay, and it is the smaller of the two figures in every run.

Note that the kit's slow Liberty is characterised at 125 C, while the analog slow corner is at -40 C, where these cells are slower at 1.08 V. The release chain reads 6.1 ns (rdy to bal) at the slow Liberty and 8.0 ns in the transistor waveforms at ss, 1.08 V, -40 C (below), both inside the 10 ns bound.

## Loop arcs and the two timing runs

Each direction is timed in a run of its own, at each Liberty corner, with the loop arcs of the other direction disabled by set_disable_timing (scripts/ctrl_flow/release.sdc and reset_rising.sdc). disable_loop_arc finds each arc by its nets, so the files name no instance.

| Run | Disabled arcs | Order timed from rdy |
|---|---|---|
| release | pr into the gr cell (and2 B), psb into the prb cell (nand2 A) | gr, prb, pr, ps, psb, bal |
| reset_rising | gr into the request cell (or2 B), pr into the ps cell (nor2 B) | ps, psb, prb, pr, gr |

The installed OpenSTA (3.1.0) finds combinational loops on the whole graph before it applies set_disable_timing, and cuts each loop at an arc of its own choice, here pr into gr and psb into prb. In the release run these are the disabled arcs anyway. In the reset-rising run they are the arcs that the run must time, and the reset-rising chain was cut. Each run of scripts/ctrl_flow/timing.tcl therefore also detaches the disabled input pins from their nets and adds their pin capacitance (2 to 6 fF) to the port load, so that no loop is left for OpenSTA to cut. The run fails if report_disabled_edges still lists a loop cut, if no timed path follows the run's phase order from rdy, or if an output is unconstrained. In the release run, where the tool's cuts and the disabled arcs coincide, detaching moved the slow setup slack by 0.003 ns (3.8246 ns detached, 3.8216 ns with set_disable_timing alone, on an earlier placement of the same netlist).

## Flow

scripts/ctrl_flow.py (make ctrl-flow, and the ctrl_flow bench) runs the stock ORFS Makefile for ihp-sg13g2 from a config.mk that it writes into build/ctrl_flow. The flow is fed the project's own synthesised netlist (SYNTH_NETLIST_FILES = build/ctrl/akagate_ctrl_netlist.v), the same netlist that build/spice/akagate_ctrl.sp is typed out from. Its resizer and buffering are also kept from changing the logic: every instance and signal net is marked do not touch after synthesis (scripts/ctrl_flow/dont_touch.tcl, which connects the supply pins first because global_connect skips such cells), port buffering, timing-driven placement, CTS and global-route repair and antenna repair are off. The die is 140 um square with a core of 100 um, 20 um inside, CORNERS = slow fast with the kit's slow (1p08V_125C) and fast (1p32V_m40C) Liberty, fill cells without decaps, NUM_CORES = 2 and OR_SEED = 1. The flow's `make lvs` is not used. The whole run takes about 45 s.

violations is the flow's detailed-route DRC count (checked against the lines of 5_route_drc.rpt) plus the nets with antenna violations. The timing runs read the routed netlist (6_final.v) and its extracted parasitics (6_final.spef) in OpenSTA, one Liberty corner at a time. The script fails, printing no figure, when a flow step or a timing run fails or a report is missing or unreadable.

Command: `make ctrl-flow` (python3 scripts/ctrl_flow.py), and `signoff sim signoff/akagate.toml ctrl_flow --corner tt --samples 0 --out /tmp/flow-runs/ctrl_flow_tt`, which printed violations 0, slack_slow_ns 0.493 and slack_fast_ns 0.223.

| Corner | Run | Worst setup slack | Worst hold slack | Setup path |
|---|---|---|---|---|
| slow | release | 3.892 ns | 0.493 ns | rdy to bal, 6.07 ns |
| slow | reset_rising | 4.188 ns | 0.493 ns | rdy to gr, 5.78 ns |
| fast | release | 7.475 ns | 0.223 ns | rdy to bal, 2.47 ns |
| fast | reset_rising | 7.575 ns | 0.223 ns | rdy to gr, 2.37 ns |

The same script and SDC on the single-strength netlist of the previous revision (a scratch copy of the project) gave setup slacks of -6.224 ns (release) and -4.043 ns (reset rising) at slow, and 3.678 ns and 4.551 ns at fast, so the 10 ns bound fails the old drive at slow.

## Cell comparison

scripts/ctrl_netlist.py compares the logic cells of two netlists by cell type and connections, naming internal nets after their drivers, and ignores only fill, tap and tie cells. On this revision the placed cells of build/ctrl_flow/.../6_final.def equal those of build/spice/akagate_ctrl.sp: ten cells, with 656 fill cells and no tie, tap or decap cell added. The flow script runs the comparison and the order check after every flow run, and tests/test_ctrl_flow.py runs them on build/ctrl_flow after `make ctrl-flow`.

The order check reads the routed netlist and requires that each phase net depends on the phase before it in both directions (pr and prb on gr, ps and psb on pr or prb, bal on ps or psb, psb on ps, pr and prb on psb, gr on pr or prb), and that both loops are still there. A test applies tests/cases/ctrl_flow/flat_synthesis.patch to a copy of the synthesis (read_slang without --keep-hierarchy). Yosys then maps every phase as a plain function of the internal reset, and the check reports six order faults and both loops missing.

## Analog runs

The new control netlist was simulated in the analog benches with the extracted buffers. Before is the previous revision (single-strength netlist, rshunt 1e15, default operating point), after is this one with the simulator settings described at the end of this section.

| Figure | Before | After | Command |
|---|---|---|---|
| t_wake_us, slow | 7.8639 us | 7.8648 us | `signoff sim signoff/akagate.toml wake --corner slow --samples 0 -j 2` |
| gain_db, slow | 25.964 dB | 25.964 dB | same |
| vfg_err_mv, slow | 0.0145 mV | 0.0117 mV | same |
| bias_kick_pct, slow | 2.180 % | 2.212 % | same |
| iq_pd_na, fast | 111.24 nA | 142.43 nA | `signoff sim signoff/akagate.toml supply --corner fast --samples 0 -j 2` |
| iq_pd_total_na, fast | 133.69 nA | 164.88 nA | same |

Both power-down figures stay below the 200 nA limit of the specification.

The edges were measured in a scratch copy of the wake deck from each slow run folder (run.sp and cells.spice, the kit's .spiceinit beside it), with the control block replaced by one transient to 4.8 us with a 1 ns maximum step and measurements at half the supply, run by `ngspice -b edges2.sp`. rdy itself rises in 21.7 ns (10 % to 90 %), and each delay is taken from rdy crossing half the supply.

| Edge at ss, 1.08 V, -40 C | Before | After |
|---|---|---|
| reset falls | 2.50 ns | 2.61 ns |
| gr falls | 3.39 ns | 3.42 ns |
| prb rises | 6.64 ns | 4.36 ns |
| pr falls | 9.81 ns | 5.13 ns |
| ps rises | 12.63 ns | 6.37 ns |
| psb falls | 15.56 ns | 7.49 ns |
| bal falls | 16.36 ns | 8.01 ns |

With the default 20 ns maximum step the same decks gave 15.56 ns and 7.47 ns for psb. The order holds in both, every phase crossing after the one before it.

### Simulator settings

Newton, gmin and source stepping failed on the whole amplifier at slow before this change too, and the default transient operating point (no supply ramp) rescued it. With the sized netlist that transient stopped on a timestep too small in the wake, gain and startup benches at slow. In a trial merge with the model part, the model's block run of one buffer with the control cells (fgbuf_tran) stopped on a timestep too small at 3.77 us at tt, before the release, and the model bench's transistor wake failed its operating point at slow. Netlist variants that differ in one cell's strength passed or failed these decks at random, and so did small changes of the options, so the fix was made in the simulator settings rather than by choosing cells. signoff/akagate.toml now sets rshunt to 1e14 ohm (1e15 before), with which gmin stepping converges on the wake at slow and the buffer's block run goes through, and `optran 1 1 1 10n 20u 10u`, which ramps the supplies over 10 us in the transient operating point where stepping still fails (gain and startup at slow). The shunts draw about 10 fA per node, and iq_pd_na at fast moved by 3 pA. The optran line reaches the decks that signoff writes, and scripts/model_params.py adds the configuration's init lines to the .spiceinit of every run that the model bench and the model's records start themselves.

With these settings, wake at tt, slow and fast, gain and startup at slow, gain_cm and drift at fast, and noise and supply at tt and supply at fast ran without error on this branch (`signoff sim signoff/akagate.toml BENCH --corner CORNER --samples 0 -j 2`). In the trial merge, the model bench at tt, slow and fast, ctrl_sim at tt, and wake, gain, gain_cm, startup and loop at slow met their rows. The slowest wake run at slow took 37.9 s of CPU, against 58.1 s before, when its operating point needed the transient. cmrr (30 samples), loop at tt and fast, gain at tt and fast, startup at tt and fast and the planted faults were not run.
