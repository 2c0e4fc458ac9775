Design review
=============

The plan was reviewed before design work, and a second review of the plan added four
cases (S1 to S4). The first landing was reviewed by reading its netlists and rerunning its
decks (D1 to D8, L1 to L3), and the corrected plan by reading it with single-device runs
(F1 to F5). Each finding below has its failing case, its severity, the fix that
the design carries, and the bench, row or recorded run that covers it. Rows are those of
``signoff/akagate.toml`` and its included limits; runs outside CI are recorded under
``doc/notes``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Gate tunnelling (54 pA at tt, 262 pA at fast for a 10/10 PMOS) through a 1 Tohm
       bench resistor puts the small-signal benches tens of volts off bias.
     - high
     - The DC level of each held gate is pinned through a 1e12 H inductor and 1 ohm,
       which carries the gate current and is open above 1 Hz; the 1 Tohm resistor holds
       the gate in AC. No bench current source is needed.
     - Own row ``fixture_transfer``: the plus gate's common-mode transfer under the
       fixture against the gate step of the real release, at most 2 % at 0.25 V and
       0.8 V common mode at every corner.
   * - R2
     - Shot noise of the gate current integrates on the floating gates and threatens
       the 20 uV noise row.
     - high
     - Cs 40 pF, Cb 20 pF, pair drawn as w=100u l=3u ng=10 (300 um2 at low abs(Vgs)).
     - Single-gate noise run in ``doc/notes/fg_noise.md``; row ``noise`` (15.4 uV at tt).
   * - R3
     - A resistive first-stage tap puts a pole at the common-mode crossover that a
       single Tian probe does not see.
     - high
     - Capacitive first stage (Ca 0.6 Cs own output, Cc 0.4 Cs other output), no
       resistive tap.
     - loop bench: A1 and A2 alone, in phase and in antiphase; rows
       ``phase_margin_a1``, ``phase_margin_a2`` take the lower margin.
   * - R4
     - In power-down an NMOS of the bias sits across VDD and leaks 260 nA at fast.
     - high
     - Every bias branch is blocked at the top and every gate line clamped.
     - supply bench at fast lists each device with abs(Vds) over 0.1 V in power-down;
       rows ``supply_power_down`` and ``supply_power_down_total``.
   * - R5
     - A VDD-excited bridge turns supply movement into signal and adds 120 uA to the
       supply figure.
     - high
     - Every bench bridge has its own excitation; supply figures come from the VDD pin.
     - cmrr, supply and wake benches.
   * - R6
     - Buffers rail during reset and store the first-stage swing on the gates.
     - medium
     - Balance switch from each first-stage output to its mirror diode, opened last.
     - Wake at slow over 10 mismatch samples (rows ``short_rst_pulse_mismatch`` and
       ``short_en_pulse_mismatch``), with gain, t_wake and offset recorded in
       ``doc/notes/wake_runs.md``.
   * - R7
     - Release before the bias is up when RST is short or absent.
     - medium
     - Internal reset is RST or not EN or not bias-ready; HOLD (RST or not EN) clears
       the ready timer.
     - ctrl_sim (rows ``logic_bench``, ``logic_bench_checks``, ``logic_unknowns``): the
       control RTL around the amplifier model at tt, with RST low at EN rising, a re-wake
       0.5 us after EN falls, and EN falling and rising inside the ready delay, each
       release checked to come after bias-ready, at +15 mV and -15 mV (0 failures in 82
       checks). The planted fault ``release_before_ready`` (internal reset without
       bias-ready) misses ``logic_bench`` with 34 failures. Transistor wakes at tt with
       RST low at EN rising and with a re-wake 0.5 us after EN falls are recorded in
       ``doc/notes/wake_runs.md``.
   * - R8
     - vfg cannot settle within the reset time with about 260 pF of gates.
     - medium
     - Boosted vfg driver while reset is held, with a 1 kohm isolation resistor that
       damps its loop; ready timer lengthened so that vfg moves less than 2 mV in the last
       0.5 us before release at fast.
     - Row ``vfg_settled`` on the wake bench at every corner.
   * - R9
     - A fixture built on an assumed kcm puts the gates 20 mV off.
     - medium
     - The fixture holds each gate at the voltage that a real reset left on it in the
       same run, with no assumed kcm.
     - Row ``fixture_transfer`` of R1.
   * - R10
     - Gate tunnelling of devices held on in power-down eats the 200 nA budget.
     - medium
     - Ten logic cells with x2 to x4 drive on the switch lines only (L1), clamps where
       possible.
     - supply bench at fast; REF current in power-down is printed.
   * - R11
     - The 0.1 % settling band is finer than the default tolerance.
     - medium
     - reltol 1e-4 (with trtol 1) in every run.
     - Wake at tt with reltol halved, recorded in ``doc/notes/wake_runs.md``.
   * - R12
     - The drift bench alone would exceed the CI time.
     - medium
     - The drift run keeps a 100 ns maximum step over its 111 us; CI logs the CPU time
       of every run and fails one over 2 minutes.
     - ``.ci/run`` through ``scripts/bench_cpu.py``.
   * - R13
     - A bridge of kit resistors under mismatch caps the CMRR reading near 45 dB.
     - high
     - The CMRR bench uses balanced, mismatch-free bench resistors whose ends move with
       the common-mode source.
     - cmrr bench; row ``cmrr_10hz`` over 30 samples.
   * - R14
     - The wake bench has no defined final value while the output drifts.
     - medium
     - Final value is the mean over 10 us to 12 us after EN; the drift rate is printed.
     - wake bench.
   * - R15
     - The clockless control logic gives static timing nothing to time.
     - medium
     - Virtual clock and max-delay bounds in the flow's constraints.
     - Rows ``logic_slack_slow`` and ``logic_slack_fast`` (bench ``ctrl_flow``): release
       and reset-rising runs at the slow and fast Liberty, 5 % derate, 10 ns bound on
       every path from EN, RST and bias-ready (see L1 and L2).
   * - R16
     - A small plate switch at mid-supply adds about 120 kohm to the feedback path.
     - medium
     - Plate transmission gates of 20u/40u at L 0.13 um, below 10 kohm at REF at slow.
     - loop bench at slow, which holds the switches.
   * - S1
     - The noise budget omits Cb and the mirror devices, so four 300 um2 devices reach
       22 uV to 29 uV.
     - high
     - Held for the first plan's sizes. The built pair runs at abs(Vgs) 0.37 V and draws
       a sixth of the gate current of a 30u/10u device, which halves its noise (7.4 uV
       against 15.1 uV for one gate at Cs 40 pF), and the mirrors are degenerated by
       10 kohm rppd.
     - Row ``noise`` on the whole amplifier, mirrors included: 15.4 uV at tt.
   * - S2
     - Power-down current entering through REF and OUT is missed by a VDD-only figure.
     - high
     - Series switches under the output NMOS devices and a stacked R5 return switch.
     - Own row ``supply_power_down_total`` (VDD plus REF source, load included) at fast.
   * - S3
     - At 1.32 V and 0.25 V common mode the gates go below VSS and leak through their
       reset switches.
     - high
     - vfg is 0.64 REF (see D1), so the lowest gate stays near 0.155 V.
     - Own rows ``drift_common_mode`` at fast with the input common mode at 0.25 V and
       0.8 V, and ``gate_floor``.
   * - S4
     - A short RST or EN-low pulse gives a partial reset that stores signal as offset.
     - high
     - HOLD (RST or not EN) clears bias-ready, which returns only after the full timer.
       Under mismatch the first cut still stored a different offset at each reset, because
       each gate settled to vfg through a slow, mismatched 0.5 um switch; the gate switches
       are now 4 um (``doc/notes/reset_repeatability.md``).
     - Own rows ``short_rst_pulse`` and ``short_en_pulse`` (every corner) and
       ``short_rst_pulse_mismatch``, ``short_en_pulse_mismatch`` (slow, 10 samples).
   * - D1
     - At ss, 1.08 V, 85 C and 0.25 V common mode vfg fell to 0.197 V, a gate sat at
       -4.9 mV and the gain was 24.585 dB (25.644 dB at ff, 1.08 V, 85 C), because vfg
       rose with VDD by 1 V/V instead of by kcm/2 (``gain_cm`` bench at that crossing).
     - high
     - vfg is 0.64 REF from an rppd divider opened in power-down, so the lowest gate sits
       near 0.155 V at every supply and temperature (``doc/notes/akagate_bias.md``).
     - Own rows ``gain_hot_low_supply``, ``gain_cm_hot_low_supply``,
       ``gate_floor_hot_low_supply``, ``drift_hot_low_supply`` (slow and fast process
       at 1.08 V, 85 C), ``gain_fast_common_mode`` and ``gate_floor``.
   * - D2
     - The start-up row judged each run against its own final value, so a stuck
       injector passed (2.70 us) and a run that never started gave -1 us.
     - high
     - The bias current is judged against a bench copy of the beta-multiplier core, the
       injector must be off, a run that never gets there reports its whole length; RST
       is held, and an EN toggle, a 100 us ramp of the whole amplifier and a 1 ms ramp
       of akagate_bias alone are added.
     - Rows ``bias_start_up``, ``bias_current``, ``injector_off`` and their
       ``_slow_ramp`` rows; planted fault ``stuck_injector`` (t_start 20 us, current
       86 % high at tt).
   * - D3
     - BOOST switched the drains of the 90 um vfg sink and the 16 um tail, which pulled
       charge out of NG and PG at the release: the bias current fell 28.8 % at tt and
       16.6 % at slow (wake bench, ``bias_kick_pct``).
     - medium-high
     - The boost devices are switched at their gates (0.7 % at tt, 2.0 % at slow). An
       earlier end of the boost on the ready ramp left vfg moving 5.6 mV before release
       and was not kept. A reset timed from EN toward the 2 us stretch reached 3.82 us
       and broke the short RST pulse row (``doc/notes/wake_runs.md``).
     - Own row ``bias_release_kick`` (at most 5 %, from 100 ns after the release).
   * - D4
     - The fixture row compared a pinned gate with its own pin, so it could not fail.
     - medium
     - Replaced by the transfer check of R1; the bench current sources were removed.
     - Row ``fixture_transfer``: 0.06 % at slow, 0.25 V; 2.8 % with the fixture
       resistor lowered to 1e8 ohm in a copy of the bench.
   * - D5
     - The difference stage has three gain stages where the specification names a plain
       two-stage.
     - medium
     - Kept. The best two-stage tried (wide-swing cascode mirror, twice the output
       current) has a gain error of -0.52 % at fast against 0.3 % budgeted for the
       stage, and 57.1 degrees of margin at fast against 65.3 degrees
       (``doc/notes/akagate_diffamp.md``, ``make diffamp-two-stage``).
     - Rows ``gain_1k``, ``function`` and ``phase_margin_a3``.
   * - D6
     - OUT is about 1 Mohm to REF in power-down, not high impedance.
     - medium
     - Stated in the README's ports table; the supply bench prints it.
     - Own row ``output_impedance_power_down`` (at least 0.5 Mohm, fast): 0.97 Mohm.
   * - D7
     - Wake-up under mismatch reached 8.92 us at slow; active current at fast was not
       printed; the loop bench copied the top level; no common-mode parameter or gain
       margin; the balance opened with the PMOS plate switches.
     - medium
     - Own row on the slow wake under mismatch; the loop bench includes a probed copy
       typed out from the top level by ``scripts/loop_netlist.py``; vcm on wake and
       loop; gain margins printed; the balance is its own phase (reset or psb), after
       psb.
     - Rows ``wake_up_mismatch`` (slow, 10 samples), ``phase_margin_*``; supply bench at
       fast prints ``iq_active_ua``.
   * - D8
     - The vfg driver's stability was not shown.
     - medium
     - Its loop is broken at the sense wire of MI2 in the probed copy of the bias cell,
       with reset held and released (``doc/notes/vfg_driver_loop.md``).
     - Row ``phase_margin_vfg`` at every corner.
   * - F1
     - A vfg built from device terms alone has no supply term, so the lowest gate falls
       to about 0.04 V at ff, 1.32 V, 85 C or leaves no window at ss, 1.08 V, -40 C.
     - high
     - vfg is 0.64 REF from an rppd divider (see D1).
     - Own rows ``gain_fast_common_mode``, ``gate_floor`` and
       ``gate_floor_hot_low_supply``.
   * - F2
     - A boost phase ended by the logic lands 20 ns to 50 ns before the release, and
       waiting 3 us after it puts the slow wake near 10.2 us.
     - medium
     - The boost ends inside akagate_bias, switched at the gates of its devices (see D3).
     - Own rows ``bias_release_kick`` and ``wake_up_mismatch``; row ``wake_up``.
   * - F3
     - The kit's Magic generator clamps cap_cmim at 30 um, and a ring of unit dummies
       needs 0.14 mm2 to 0.16 mm2.
     - medium
     - Units of 36.45 um painted directly, in a 10 by 6 common-centroid array with
       dummies (``doc/notes/akagate_fgbuf_layout.md``).
     - signoff/akagate_fgbuf.toml (DRC, LVS, 148,351 um2).
   * - F4
     - A 1 ms supply ramp on the whole amplifier takes about 250 s of CPU.
     - medium
     - 100 us ramp on the whole amplifier; the 1 ms ramp on akagate_bias alone.
     - Benches ``startup`` and ``startup_bias``; CPU time of every run in CI
       (``scripts/bench_cpu.py``, 120 s limit).
   * - F5
     - Switch drivers of x8 leak about 15 nA each in power-down at fast, and the logic
       bench has no source for the model's parameters.
     - medium
     - x2 to x4 drivers (see L1); ctrl_sim makes its own block runs at tt, and the model
       takes the RTL's phase outputs as its switch inputs.
     - Rows ``supply_power_down`` and ``supply_power_down_total`` at fast; bench
       ``ctrl_sim``.
   * - L1
     - The release chain from rdy to psb took 16.4 ns at the slow Liberty, with
       single-strength cells on 0.15 pF to 0.35 pF of switch gates; prb (o21ai_1) and
       psb (inv_1) were above their cells' 0.3 pF limit at the largest load. In the
       transistors at ss, 1.08 V, -40 C, rdy to psb took 15.6 ns.
     - medium
     - The switch lines are driven by x2 to x4 cells chosen in synthesis (and2_2 on gr,
       an or2 and a nand2_2 on prb, inv_4 on pr and psb, nor2_2 on ps, or2_2 on bal);
       pd and hold stay x1 on 0.1 pF and 0.01 pF. Ten cells; rdy to psb 7.5 ns in the
       transistors at slow, power-down 142.4 nA at fast
       (``doc/notes/ctrl_flow.md``).
     - Rows ``logic_slack_slow`` and ``logic_slack_fast`` (ctrl_flow, 10 ns bound on
       the release chain; the old netlist gives -6.2 ns at slow); the drive test in
       ``tests/test_ctrl_flow.py``; rows ``supply_power_down`` and
       ``supply_power_down_total`` at fast.
   * - L2
     - OpenSTA breaks the interlock loops at pr to gr and psb to prb, so the
       reset-rising order is never timed.
     - medium
     - Each direction is timed in a run of its own at the slow and fast Liberty, with
       the other direction's loop arcs disabled by set_disable_timing. The installed
       OpenSTA still cuts loops of its own choice before it applies the constraint, so
       each run also detaches the disabled inputs (their capacitance moved to the port
       load) and fails if a cut of the tool's remains.
     - Rows ``logic_slack_slow`` and ``logic_slack_fast`` over four runs; each run
       reports the path along its phase order from rdy.
   * - L3
     - Without keep_hierarchy Yosys reduces the interlock to plain functions of the
       internal reset, every phase switches at once, and no test guards it.
     - high
     - Tests check the order and the loops in the flow's routed netlist and compare the
       placed cells with ``build/spice/akagate_ctrl.sp``; the flow script runs the same
       checks. A planted copy of the synthesis without keep_hierarchy makes the order
       test fail.
     - ``tests/test_ctrl_flow.py`` after ``make ctrl-flow``; bench ``ctrl_flow``.
   * - P1
     - EN high and RST low through a 1 ms supply ramp: bias-ready rises at 0.29 V,
       before vfg exists; 25.557 dB at fast.
     - high
     - A supply detector holds the ready timer until VDD passes about two PMOS
       diode drops (0.64 V at fast).
     - Rows ``power_up_gain``, ``power_up_gain_low_supply``.
   * - P2
     - EN high through a 30 ms ramp at fast: gates held from 0.64 V, gain fails
       at 0.25 V.
     - medium
     - Datasheet condition: above 10 ms, pulse RST or EN once VDD is in range.
     - None at 30 ms; ``make power-up-slow-ramp`` runs 10 ms, outside CI.
   * - X1
     - Buffers' common-mode loop at ss, 1.08 V, -40 C with bcs passives: 51.9 deg
       extracted, against 55 deg.
     - medium
     - None built: longer zero resistors restored the margin but broke model_agreement.
     - Own corner ss_bcs; rows phase_margin_a1, phase_margin_a2 listed.
