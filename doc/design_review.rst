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
     - The loop bench prints the duty of each of the four output cycles. The planted pump mismatch
       is pending.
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
     - Comes with the sequencer and a drift ramp in the model (pending).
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
