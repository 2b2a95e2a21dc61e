Design review
=============

The plan was reviewed against the specification before design work began, and again when a second
set of cases arrived. Each finding below is kept with the test or run that covers it. Where that test
is not built yet, the finding is also an open row of ``signoff/pending``.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R1
     - A settled first-order loop never alternates its sign, so a lock detector that waits for both
       LATE and EARLY never asserts (tt, 600 MHz, +12 ps residual).
     - serious
     - A second pair of sign flops behind a matched delay of about 20 ps gives LATE_W and EARLY_W.
       LOCK needs LOCK_COUNT logic cycles with neither set.
     - The lock detector is in ``rtl/kielo_ctrl.sv`` and in the Icarus bench. The window flops and
       the cocotb cases with static offsets come with the logic's model bench (pending).
   * - R2
     - A 50 ps wake error pushed VC out of its window and the integral path stepped a 6-bit DAC by 10
       to 17 ps a step, so relock at ss took 32 to 119 cycles.
     - serious
     - The integral path is frozen from wake until LOCK. The DAC is 8 bits on a base of 384 units.
       g is held within 0.45 to 0.75 per volt.
     - The loop bench prints ``dac_steps`` for every corner, reference and sign of wake error. The
       same cases in the model come with the model (pending).
   * - R3
     - The two-flop synchroniser let one VC excursion cause three DAC steps and a limit cycle.
     - serious
     - A step needs ABOVE or BELOW for 8 logic cycles and is followed by 16 cycles without a step.
     - The Icarus bench checks the hold, the hold-off and saturation. The drift ramp around the model
       comes with the cocotb bench (pending).
   * - R4
     - Band 0's device capacitance does not follow cspread, so a 15 % overlap at tt fell to 8.4 % at
       ss. A move rule could oscillate between bands.
     - serious
     - Five bands sized at ss for at least 15 % overlap. One move at most, never back.
     - The blocks bench prints the overlap of every band pair at each corner. The search sweep comes
       with the sequencer (pending).
   * - R5
     - Standby that closed the line gate before clearing the PFD left DN high through standby and
       railed VC at wake. Waking through the REF/4 synchroniser cost 8 to 12 cycles.
     - serious
     - STBY is retimed on REF by two flops that act on the analog side directly. Standby clears the
       retimed PFD enable at once and shuts the line gate on the next falling edge of REF. Wake
       starts the PFD from the first tap 0 edge.
     - The loop bench runs the real standby entry and wake, prints ``standby_pump_pulses`` (UP or DN
       pulses seen while in standby, which must be 0) and counts relock from the fall of STBY.
   * - R6
     - The fourth output cycle absorbs the static phase error (0.2 % of duty per ps at 1 GHz), so
       8 ps of static error passes static_phase but fails duty_cycle.
     - serious
     - The duty budget carries the static phase term, and static phase is designed to 3.5 ps at
       1 GHz.
     - The loop bench prints the duty of each of the four output cycles. ``make pump-mismatch``
       plants 56 UP source fins against the diode's 48 in a copy and runs the loop bench at tt,
       1 GHz, +50 ps on both: the settled phase moved by -9.8 ps and the fourth cycle's duty by
       -2.05 points (52.08 to 50.03 %), while the other three cycles moved by under 0.07 points.
   * - R7
     - A starved device in weak inversion mismatches most when cold, so sizing at ss hot left the
       middle-tap skew at 5.3 to 6 ps at ss cold.
     - serious
     - The ILS factor is taken at the worse of ss hot and ss cold.
     - ``doc/sizing.md`` gives both unit-cell estimates and the temperature that set the factor. The
       mismatch bench is pending.
   * - R8
     - A four-input NOR puts each pulse at a different stack position, about 3 % of duty at ss.
     - serious
     - The combiner uses a balanced tree of two-input gates.
     - ``benches/tb_combiner.sp`` at ss and ff reports each output cycle's high time.
   * - R9
     - Separate loop and relock runs of about 450 devices needed about 340 core-minutes.
     - serious
     - One loop run covers lock, relock and the settled figures, starting in standby.
     - The loop bench prints ``devices`` and ``cpu_s`` of each run.
   * - R10
     - An open line's middle tap spreads by T sigma_e / 4, not T sigma_e / sqrt(32).
     - minor
     - Each mismatch sample is locked so that tap 8 lands at T before the taps are measured.
     - Comes with the mismatch bench (pending).
   * - R11
     - The cold-lock and power budgets did not sum.
     - minor
     - Both were recomputed.
     - none needed

Cases from the second review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 26 24

   * - #
     - Failing case
     - Status
     - Fix
     - Test or run that covers it
   * - C1
     - LOCK waited for VC inside its window while the integral path that centres VC waited for
       LOCK, so a wake that settles with VC 83 mV off centre never locks.
     - fixed
     - LOCK asserts from LATE_W and EARLY_W alone, and the integral path then recentres VC.
     - Icarus bench: lock with ABOVE held asserts and then steps the DAC.
   * - C2
     - Standby before or during the band search leaves codes that cannot lock.
     - not built yet
     - A flag records a completed search. While it is clear, STBY holds the sequencer in its start
       state and the fall of STBY starts a cold search.
     - Comes with the sequencer (pending).
   * - C3
     - Reset did not clear the retimed PFD enable, so a flop that powers up set bypasses the
       false-lock guard.
     - fixed
     - RST_N clears the second standby flop, so reset parks the analog side in standby, and standby
       clears the PFD enable.
     - A transistor start-up run with that flop initially set is pending.
   * - C4
     - A band move can leave less DAC headroom than before, with no drift budget.
     - not built yet
     - Budget drift over temperature and supply and choose the move threshold to keep headroom at
       both DAC ends.
     - The blocks bench prints the worst headroom over the reference range and the drift at its
       condition: 10.9, 7.5 and 10.6 % of headroom against 2.4, 2.1 and 4.0 % of drift at tt, ss and
       ff (clean-clone ``signoff run signoff/kielo.toml`` of commit f1634bf). The move threshold and
       the drift ramp come with the sequencer and the model (pending ``drift_ramp_case``).
   * - C5
     - A frozen lock detector kept LOCK high through standby, or the normal count made it 128
       reference cycles late after wake.
     - fixed
     - Standby clears LOCK. After a wake the lock count is 4 logic cycles.
     - Icarus bench: LOCK clears on STBY and returns within the wake count.

Changes to the plan made during design
--------------------------------------

These changes were made while the first loop was brought up. Each came from a run that failed,
recorded under ``doc/failures/``.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Change
     - Reason
     - Run that covers it
   * - The analog side is parked in standby by reset: RST_N clears the second standby flop, whose
       output AWAKE clears the PFD enable, the sign flops and the line gate.
     - Needed for C3 without glue gates between the blocks.
     - Loop bench (``standby_pump_pulses``); start-up run with the flop set is pending.
   * - The VC preset is driven by the line gate flop's inverted output, and the logic has no PRESET
       output.
     - VC must sit at VMID whenever the line is shut, in standby and before start-up.
     - Loop bench (VC at VMID at wake).
   * - The band switches are in series with their capacitors: nmos on the P output, pmos on the N
       output, gated by band complements that kielo_line makes. kielo_dcell gained BAND1B to BAND4B.
     - A shunt switch left the unselected capacitor's plate floating, so the line delay depended on
       its edge history. An nmos-only series switch skewed the two edges that the combiner uses.
     - ``benches/line_history.py``, ``benches/line_spacing.py``.
   * - The bias diodes on VBN and VBP carry 8 I_B in 64 fins, with 0.25 pF of gate capacitance on
       each node.
     - The line's switching kicked the bias nodes and spread the tap spacing. 2.4 pF on the 8-fin
       diodes fixed the spread but slowed the bias start-up past the wake and put a pole near the
       loop bandwidth.
     - Loop bench (wake to first tap 0 edge, relock).
   * - kielo_refbuf makes its two stage inputs with a NAND and a NOR in parallel.
     - An inverter behind one side gave tap 0 10 to 27 ps of P/N skew.
     - ``benches/line_spacing.py``.
   * - The pump's band legs follow the measured band step of about 1.25, not 1.45, and C_c is
       150 fF.
     - The first line's band steps were smaller than planned, and a was 0.15 with 200 fF.
     - Loop bench (``loop_gain_a``, ``bw_ratio``).
   * - The window flops take UP and DN through two-inverter delays of about 20 ps at tt.
     - Needed by the lock detector; the loop deck needs real LATE_W and EARLY_W.
     - Loop bench.

Findings on the first loop
--------------------------

The first loop on transistors was read again as a designer would read it, with a seeded sweep of
the first-cut DAC. Each finding is kept here with the run or test that covers it. Where the part
is not built yet, the finding is also an open row of ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R12
     - The combiner's edges lie on the path TAP0N fall, TAP1P rise, ..., TAP8N fall, but the PFD
       locked the rising TAP8P to the rising TAP0P, so the P/N skews of taps 0 and 8 entered the
       fourth output cycle. Cycles 0 and 2 also read 2 to 4 points above cycles 1 and 3, and every
       cycle was long.
     - serious
     - The PFD compares the fall of TAP8N with the next fall of TAP0N through identical 4-fin
       inverters, and kielo_line carries the same inverters on TAP0P and TAP8P. The even-odd pattern
       came from the refbuf's starved stage, which shares VBN and VBP and switches in the same eighths
       of the period as cells 4 and 8; its starve gates are now fed through an RC filter. The long
       cycles came from the combiner's rvt pulse gates, whose threshold moves with the corner; they
       are slvt now.
     - ``duty_cycle`` at every corner with the duty of each output cycle printed (loop bench);
       ``benches/line_spacing.py``, normalised on the PFD path.
   * - R13
     - The settled value was the mean of the last 4 comparisons of a fixed-length run, so a slow
       decay read as locked and a drifting phase passed.
     - serious
     - The decay ratio is fitted from successive differences, the settled value is extrapolated,
       lock counts to the last cycle outside 5 ps of it, and a run with more than 1 ps of decay left
       fails. The run length is a count of cycles set from the block-measured a.
     - ``tests/test_measure.py`` known answers (a = 0.09 from +-50 ps over 28 comparisons, a
       drifting phase); ``tests/test_loop_analysis.py`` on the generated waveform of ``tests/cases``.
   * - R14
     - The pump's steering switches were driven one inverter apart, so a source was cut off while
       its partner opened.
     - serious
     - The PFD delivers UP/UPB and DN/DNB as pairs of two inverters against a transmission gate and
       one inverter, whose final inverters cross the UP pair low and the DN pair high, so both
       switches of a pair conduct while it changes over; a capacitor holds the pump's dummy node.
     - The sign-off bench ``pfd_cp`` and its row ``pfd_cp_net_charge``: at most 1.39 ps of I_cp at
       tt, ss and ff with VC at VMID and VMID +- 100 mV (``signoff sim signoff/kielo.toml pfd_cp``,
       commit 1235bc1, doc/pfd_cp.md); ``static_phase`` (loop bench).
   * - R15
     - The binary DAC is not monotonic under mismatch.
     - serious
     - A segmented conductance DAC: ideal-resistor legs held at VN by a hold loop, binary legs for
       D0 to D5 and three 64-unit segments decoded by switch networks on D6 and D7 (doc/bias.md).
     - ``benches/dac_mismatch.py`` (``make dac-mismatch``) prints the worst step of every seeded
       sample over all 256 codes at tt and ss, -40 C. In 30 samples each no step has the wrong
       sign and the worst is +0.105 LSB (commit e934c44, doc/failures/dac-binary-mismatch.md).
   * - R16
     - Single 64-fin mirrors set every high time against every low time, so their mismatch moves
       the duty.
     - serious
     - The VBN and VBP diodes and the cells' starve devices are series pairs (doc/sizing.md,
       doc/bias.md), and every tap passes a buffer ahead of the combiner.
     - The mismatch bench prints each cycle's duty sigma, held by the project's row
       ``duty_sigma_mismatch``: 0.53 to 0.91 points at -40 C and 0.69 to 1.13 points at 125 C in
       the clean-clone ``signoff run signoff/kielo.toml`` of commit 616a383. Cycle 2 misses 1 point at 125 C (pending
       ``kielo:spec:duty_sigma_mismatch``).
   * - R17
     - More fins at the same current do not cut the cells' mismatch in the cold corner.
     - serious
     - The starve devices are series pairs of 480 and 512 fins a device, 30 times the coupled unit cell,
       taken from the unit cell's sigma_e at the worse of ss hot and cold (doc/sizing.md).
     - ``skew_mid_tap`` (30 seeded samples at ss, at the tap buffers' outputs): 2.98 ps at -40 C and
       2.79 ps at 125 C, with sigma_e of 0.89 and 0.90 % a cell, in the clean-clone ``signoff run signoff/kielo.toml`` of commit 616a383.
   * - R18
     - The wake error was made by shifting the reference period, so the 1 GHz runs left the
       specification's range.
     - minor
     - The reference runs at exactly f_ref, and the stored codes are chosen for a line delay of T
       plus the wake error, measured at the running period.
     - The loop bench prints ``ref_period_ps``, ``line_error_ps`` and ``initial_error_ps``, and fails
       when the initial error is off the wake error by more than a fifth.
   * - R19
     - Every loop run at ff stopped with "timestep too small", and the line's operating point did not
       converge at -40 C.
     - serious
     - Every unselected band plate is parked by a 16-fin device, each tap 8 dummy drain reaches
       its own source through 200 ohm, VBN and VBP are held by plain capacitors, and the idle pump
       of the tuning decks drives VC. The operating point of the line at -40 C still fails in the
       solver's continuation, and a 1e-12 S shunt on every node does not make it converge, so no
       node floats. The tuning runs there start from a quiet transient (ngspice's optran) instead,
       and the tuning deck drives kielo_obuf and the spine from CKI as kielo_dll does, which removed
       the 2 ps step ceiling (doc/failures/line-ff-operating-point.md).
     - ``lock_corners`` and every loop row at ff.
   * - R20
     - phase_errors stopped silently with tap 8, the band order was assumed, a steadiness check
       compared an edge with itself, the pump's sign was dropped, a missing ``SIGNOFF_`` variable fell
       back to a default, the loop analysis had no known-answer test, and reference_spur was neither
       built nor listed.
     - serious
     - Each is repaired in ``model/measure.py`` and ``benches/kielo_bench.py``; reference_spur is
       listed until it is built.
     - ``tests/test_measure.py``, ``tests/test_bench_tuning.py``, ``tests/test_loop_analysis.py``.
   * - R21
     - The PFD had no reset delay and showed a dead zone: the loop settled at +3.6 ps from +50 ps
       and at -2.2 ps from -50 ps.
     - serious
     - An explicit reset delay of two inverters, sized so that the shortest pulses reach both rails
       at ff.
     - ``benches/pfd_cp_sweep.py`` sweeps -20 to +20 ps at every corner and crossing and checks the
       slope against I_cp near zero (doc/pfd_cp.md, doc/crossings_pump_tables.md).
   * - R22
     - The plan said that LOCK needs VC inside its window.
     - serious
     - The plan states LOCK as built.
     - Icarus case "wake with VC outside the window"; the cocotb wake cases are pending
       (``kielo:spec:logic_tests``).
   * - R23
     - A separate tracking DAC would cost range at ss and CPU in every loop run.
     - serious
     - No separate tracking DAC.
     - The segmented DAC is built (R15). The search is pending (``sequencer``).
   * - R24
     - The CPU time of the loop runs exceeded the 30-minute aim of CI.
     - serious
     - Each loop run measures only its own band's codes and gain, starts with one gated period,
       and checks its own settling every two reference cycles from the sixteenth after wake. It stops
       once the decay left after the last comparison is under 0.3 ps on two checks in a row, or at
       the number of cycles set from the block-measured a. The loop
       deck starts in standby with the stored codes and the enables in the registers from reset
       and wakes once VC has settled on VMID (four logic cycles at 600 MHz, five at 1 GHz). A
       gain run at a code already measured at VMID holds only its two VC offsets. The blocks
       bench measures the band ends at tt and ss in one run for each DAC end (at ff only the code 255
       ends), every tuning run stops once its last measured edge has left the line, and at ff every
       tuning run starts from the quiet start known to work there.
     - The loop, blocks and mismatch benches print ``cpu_s``, and the loop bench ``devices`` and
       ``cycles_run``; the closing note of each change gives the CI wall time. The blocks bench
       is still over 8 core-minutes at tt and ff (pending ``loop_cpu_time``).
   * - R25
     - The reference current rises 1.6 times from -40 to 125 C at fixed codes.
     - serious
     - The reference is a share of an rvt diode's VGS forced across an ideal resistor, so the current
       falls by about 0.16 %/K as the coupled cell's delay at a fixed current does (doc/bias.md).
     - ``benches/line_drift.py``: +-1.1 to 1.2 % at band 2, code 128 over -40 to 125 C and the supply
       range at tt, ss and ff; +-2.6 % and +-3.3 % at the band ends (pending
       ``line_drift_band_ends``). The blocks bench prints the drift at its condition.
   * - R26
     - The range held only at the three sign-off corners; at ff, 125 C no band reached 600 MHz and at
       ss, -40 C bands 2 to 4 passed no edge.
     - serious
     - The diode-referenced bias, the coupled cell and a band plan fitted at seven conditions. The
       benches find their band and code from a probe edge at their own condition.
     - The range bench's rows at ss, -40 C and ff, 125 C, both supplies: 1.22 to 2.25 GHz lowest, 4.53
       to 6.27 GHz highest, at least 22.0 % overlap, every band passing an edge, in the clean-clone ``signoff run signoff/kielo.toml`` of commit 616a383.
       ``make loop-crossings`` runs the loop at both crossings with both supplies; two of its
       sixteen runs were made on commit 6bea4d0, and at ff, 125 C and 1 GHz a reads 0.564 (pending
       ``crossings``, doc/crossings.md).
   * - R27
     - Keepers at a tenth of the inverter let the P and N halves part by more than 30 ps at tap 8 in a
       quarter of the samples.
     - serious
     - A cross-coupled pair at half the inverter on the cell's own starved rails, chosen by a planted
       header offset swept over the pair strength (doc/sizing.md, Pair strength).
     - The mismatch bench prints the P/N skew at tap 8 of every sample: 3.25 ps rms, 7.96 ps worst at
       -40 C and 3.18 ps rms, 6.95 ps worst at 125 C, in the clean-clone ``signoff run signoff/kielo.toml`` of commit 616a383. ``make mismatch-long`` runs 100
       samples a temperature (README, Results).
   * - R28
     - The combiner's pulse gates saw the slow tap edges, so the output duty spread by 2.2 to 3.8
       points a cycle under mismatch.
     - serious
     - A two-stage buffer of one size on every tap, P and N, with equal output loads, ahead of the
       combiner and the PFD; doubled merge and join gates (doc/combiner.md).
     - The project's row ``duty_sigma_mismatch``: 0.91 points at -40 C and 1.13 points at 125 C, in
       the clean-clone ``signoff run signoff/kielo.toml`` of commit 616a383 (pending ``kielo:spec:duty_sigma_mismatch``).
   * - R29
     - The settled phase depends on the sign of the wake error.
     - serious
     - A replica of the pump's output branch and an amplifier set the UP source so that UP equals DN
       at the VC of the moment: within 1.55 % over VMID +- 150 mV at tt, ss, ff, ss at -40 C and ff
       at 125 C (``benches/pump_span.py``, commit 1235bc1).
     - The loop bench prints the settled phase of both signs: 0.02 to 0.85 ps apart at tt, ss and ff except 1.38 ps at ff and
       1 GHz on the netlists of commit 13f9b30 (doc/pfd_cp.md, pending ``wake_sign_spread``), against
       4.1 to 10.7 ps apart in the clean-clone ``signoff run signoff/kielo.toml`` of commit 616a383.
   * - R30
     - A band switch on the wrong bit stopped the blocks bench instead of failing a row.
     - serious
     - A band that passes no edge, or a pair of bands out of order, is measured as one with no overlap,
       whose overlap reads 0 with its reason, and the bench goes on.
     - The [[fault]] ``band_switch_wrong_bit`` reads -9.9 % of least overlap at ss, -40 C and is caught
       by ``band_overlap_slow_cold`` in the clean-clone ``signoff run signoff/kielo.toml`` of commit 616a383.
   * - R31
     - At -40 C the line had no DC operating point, so every ff tuning run started from a quiet
       transient.
     - minor
     - The PFD's pull-down nodes, held by subthreshold devices alone while it is disabled, are lifted
       to VDD. The operating point still fails at ff and at ss, -40 C in some bands, although it
       exists (doc/failures/line-ff-operating-point.md); those runs start from a 12 ns quiet
       transient.
     - The blocks and range benches print their CPU time (pending ``line_operating_point_cold``,
       ``loop_cpu_time``).
   * - R32
     - A 10 % drift at fixed codes runs the DAC to its end before 125 C.
     - serious
     - The drift is held near 1 % in the middle of the bands by the diode-referenced bias; the search
       and its move threshold come with the sequencer.
     - ``benches/line_drift.py`` and the blocks bench's drift and headroom figures: the drift is at
       most 0.38 of the worst headroom at tt, ss and ff (commit f1634bf, README); the model and
       cocotb drift ramp come with the logic (pending ``line_drift_band_ends``, ``drift_ramp_case``).
   * - R33
     - A cross-coupled pair whose current does not follow the bias widens the span and raises a.
     - serious
     - The pair runs from the cell's own starved rails, so its share of the current is fixed.
     - The blocks bench measures K_line at both DAC ends of every band and every band's span: spans 1.45
       to 1.56 and a from 0.21 to 0.32 over every band end at tt, ss and ff, in the clean-clone ``signoff run signoff/kielo.toml`` of commit 616a383.
   * - R34
     - Tap buffers of 8 fins would add about 3.8 ps at tap 4.
     - serious
     - The buffers' first stages are slvt series pairs of 28 and 44 fins a device, and the skew is
       taken at the buffers' outputs with the line's and the buffers' parts printed.
     - The mismatch bench: the buffers' part at tap 4 is 1.64 ps at -40 C and 2.25 ps at 125 C against
       the 1.2 ps of the split, and the whole skew 2.98 and 2.79 ps, in the clean-clone ``signoff run signoff/kielo.toml`` of commit 616a383.
   * - R35
     - With a supply-flat reference the delay follows the swing, so one supply per crossing can pass
       while the other fails.
     - serious
     - The reference barely follows VDD, as the cell's delay at a fixed current does, and the range rows
       hold both supplies at both crossings.
     - The range bench's six rows at ss, -40 C and ff, 125 C, 0.665 and 0.735 V, met in the clean-clone ``signoff run signoff/kielo.toml`` of commit 616a383.
   * - R36
     - Twelve loop runs at 15 core-minutes exceed the 200 core-minute ceiling.
     - minor
     - The fault is aimed at the range bench's row, the ff tuning runs start from 5 ps quiet steps,
       every DAC end runs as one transient, and the pump currents come from short transients.
     - CI prints its total CPU time; the benches took 2735 s of one core in a faster build than
       CI's in the run of commit 616a383, and CI took 3099 s on 8 cores. The blocks bench now runs
       about half the time points and the loop runs 9 to 22 % fewer (doc/failures/bench-blocks-cpu.md,
       doc/failures/bench-loop-cpu.md); CI stays over its aim (pending ``loop_cpu_time``).
   * - R37
     - Equal tap buffers with unequal loads delay differently, and the pump's amplifier and the
       reference need a known start.
     - minor
     - Every buffer output carries one pulse-gate input and one copy of the PFD's input inverter. The
       reference's start resistor keeps VR above VSS, and every start of the bias settles within
       about 10 ns (doc/bias.md). The pump's amplifier runs from the pump's own DN bias whenever
       CP_EN is high, which it stays through standby.
     - The loop bench's wake at every corner: VC moves by under 0.1 mV over the four periods before wake in
       the clean-clone ``signoff run signoff/kielo.toml`` of commit 616a383; ``benches/bias_settle.py --startup`` at every corner and crossing.
   * - R38
     - Under the specification's mismatch the replica-slaved pump left 15.9 ps rms of static phase at tt.
     - serious
     - The pump trims its UP source on its own output branch.
     - The row ``static_phase_mismatch`` (``pfd_cp_mismatch``).
