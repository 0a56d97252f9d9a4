.. ============================================================================
.. design_review.rst: plan review findings and what covers them
.. ============================================================================

Design review
=============

The plan was reviewed once before any circuit work, by reviewers who read only
the specification and the plan and who worked each case by hand. Eleven faults
were found and the plan was changed for each; no requirement was eased. The
table below gives, for each finding, the failing case, its severity, the fix
and the test or run that covers it. Where that test is not built yet, the
pending row that stands for it in signoff/pending is named.

.. list-table::
   :header-rows: 1
   :widths: 6 9 30 25 30

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - DR-1
     - blocking
     - The binary band search kept a band up to a whole step from the target;
       at slow, N = 9, band 14 needed Vd = +0.44 V, beyond the op-amp's swing,
       and the sequencer waited in acquire for ever.
     - A fifth window counts the other bracketing band and the nearer is kept;
       bands tune at least 20 %; cal_fail at any band beyond its reach, and one
       new search when no lock comes 4 us after the PFD is enabled.
     - Not built yet: the logic bench and the model bench (pending rows
       ``pll_ctrl``, ``model`` and ``pll:spec:lock_time``). The 20 % tuning per
       band is measured by the oscillator bench.
   * - DR-2
     - blocking
     - A 4-step search never counted band 0, so at slow, N = 9, a false
       cal_fail came on every cold start at 3.6 GHz.
     - Covered by the fifth window of DR-1.
     - Not built yet: logic bench at slow (pending rows ``pll_ctrl`` and
       ``pll:spec:logic_bench``).
   * - DR-3
     - serious
     - Ideal bank capacitors follow cscale while the ring's devices do not, so
       the first step is largest at slow and the span smallest at fast.
     - Bands tune at least 20 %; span and first step are set from the
       oscillator bench at every corner.
     - Oscillator bench (``osc``) at typical, slow and fast in every sign-off
       run: band_low, band_high, band_overlap and the largest step. The
       crossings (ss with cscale 0.8, ff with cscale 1.2) were run only at two
       points, by hand, on an earlier ring (pending row ``crossings``); the
       largest step at slow, 13.4 % (osc bench, slow, schematic), is above
       the plan's 11 % (pending row
       ``ring_first_step``).
   * - DR-4
     - serious
     - The op-amp's noise gain above the filter pole was ignored, so its own
       loop crossed near fp and the closed-loop bandwidth reached 10.8 MHz at
       slow.
     - R2 = 6 k and C1 = 0.48 pF (noise gain 3.1); op-amp unity-gain bandwidth
       at least 400 MHz at slow; the model's filter is fitted from the AC
       transimpedance.
     - Bench ``filter_ac``: the differential transimpedance against H(s) from
       100 kHz to 20 MHz; bench ``opamp_ac``: gain, unity-gain bandwidth and
       phase margin. The bandwidth row at slow with icp one step high needs the
       model (pending row ``pll:spec:bandwidth``).
   * - DR-5
     - serious
     - A 250 ns transistor loop could hold neither step, and the start's tail
       biased static phase by -6 to -10 ps.
     - The whole transistor run only locks from a 100 ps error and gives lock,
       count, sign and power; a settling run with behavioural ring and divider
       gives static phase and both steps.
     - Bench ``loop`` (rows lock_typical, lock, lock_count, lock_sign, power);
       its steps and CPU time at typical are recorded in the design notes. The
       settling run and its known-answer test are not built yet (pending rows
       ``settling_run``, ``pll:spec:static_phase``,
       ``pll:spec:phase_step_match`` and ``pll:spec:frequency_step_match``).
   * - DR-6
     - serious
     - Preset tied each op-amp input to its output through R3 while 2 M set a
       different input common mode, so the pump outputs sat 70 to 90 mV off
       for tens of microseconds after release.
     - One common mode, vcm = vdd/2, at the op-amp's input and output.
     - Bench ``filter_preset``: preset, release, then lock-width pulses, with
       the input common mode and xp, xn against vcm. The loop bench starts with
       the filter at the fitted control about the same vcm.
   * - DR-7
     - serious
     - On a reference loss the PFD held DN for 4 fb cycles before hold, a
       0.38 % frequency kick.
     - A flop clocked by fb samples DN at each fb edge and asserts hold at
       once.
     - Not built yet: logic bench and the transistor run with the reference
       stopped (pending rows ``pll_ctrl`` and ``fault_logic``).
   * - DR-8
     - serious
     - A count-only lock detector declared lock at 46 ps (typical) and 137 ps
       (slow), and a railed loop never reported loss of lock.
     - The PFD's ``wide`` output; lock after 256 clean cycles with exact counts;
       loss on 8 wide pulses in a row or a count error in two windows.
     - The ``wide`` output is built and exercised by bench ``pfd_tran``,
       which flags early and late feedback edges since DR-12. The lock
       detector and its model bench are not built yet (pending rows
       ``pll_ctrl`` and ``model``).
   * - DR-9
     - serious
     - A reference stop inside a count window gave a wrong band or icp with no
       flag.
     - A reference loss during bias, search or trim aborts the step; a trim
       difference of zero or less, or an icp outside 1 to 31, raises cal_fail.
     - Not built yet: logic bench (pending rows ``pll_ctrl`` and
       ``pll:spec:logic_bench``).
   * - DR-10
     - serious
     - The jitter budget left out R2, ignored a doubled Kvco and implied an
       unreachable ring figure of merit.
     - R2 tripled and C1 cut to a third; ring budgeted at -155 dB and 3 mW;
       op-amp input noise at most 5 nV/rtHz.
     - The op-amp's input noise at 10 MHz is printed by bench ``opamp_ac``. The
       noise budget is not built yet (pending rows ``noise_budget`` and
       ``pll:spec:jitter``).
   * - DR-11
     - minor
     - The benches' CPU time summed to about 150 CPU-minutes against CI's
       30-minute aim.
     - Corners run side by side; the loop bench is held near 20 minutes;
       crossings and doubled wire loads are make targets.
     - CI prints the wall time of the whole test command; the sign-off report
       (build/signoff/pll/report.json) holds each check's time. With the
       stock ngspice the loop bench took 26 to 40 minutes a corner and the
       whole command 40 minutes on commit 54d5790 (pending row
       ``loop_run_time``).

Second reading of the plan
--------------------------

A second reading of the plan and the specification, again by hand and with
nothing simulated, raised five cases. Each was then run on the shortest bench
that shows it, at every corner. The table below gives what held and what
covers it now.

.. list-table::
   :header-rows: 1
   :widths: 6 9 30 25 30

   * - id
     - held
     - failing case
     - fix
     - test or run
   * - DR-12
     - yes
     - The phase test sampled UP or DN only at the delayed reference edge. An
       early feedback edge has been reset by then, so with the ring 0.3 %
       fast in lock, wide rose for about 5 cycles a slip, never the 8 in a
       row that loss of lock needs.
     - A matched sample line and a second static flop on the feedback edge,
       ORed into wide; both lines are five stages, so ref and fb are loaded
       alike.
     - Bench ``pfd_tran`` with rows wide_early, wide_late (100 ps early and
       late) and wide_in_lock at every corner. In a sweep of dt by
       ``signoff sim --at`` (schematic), wide reads 1 beyond 36 to 40 ps early
       or 32 to 36 ps late at typical, and 0 at 20 ps and less. The model
       must derive wide from the same edges (pending row ``model``).
   * - DR-13
     - yes, in the plan
     - The missing-reference flop, clocked after the fb tree's insertion
       delay, can capture DN's normal 30 to 50 ps reset pulse in lock and
       tri-state the pump with a healthy reference; no RTL bench or slack row
       sees it.
     - The flop samples DN on the falling edge of fb, where DN is low in lock
       and high when a reference edge is missing.
     - Not built yet: the rule and the logic-bench case with tree and DN
       delays stand in pending row ``pll_ctrl``.
   * - DR-14
     - in part
     - The op-amp's input common mode is set only by the 2 M resistors, so
       source/sink imbalance during the UP/DN overlap shifts it with a 37 us
       time constant that no transistor run reaches; the plan's estimate was
       32 to 48 mV against the pump's +-60 mV window.
     - None needed at the measured size. The pump's own switching pulls its
       outputs toward vcm like about 1.1 M a side, in parallel with the 2 M,
       so the settled shift is a third of the plan's estimate.
     - Bench ``pump_cm`` (row input_cm, at most 30 mV): 10.1 to 10.7 mV as
       drawn at the three corners (schematic, sign-off run on commit
       54d5790), and 14.1 to 17.3 mV with the sources held 10 % above the
       sinks (schematic, ``signoff sim --at skew``). The spur bench must
       start from the settled common mode (pending row
       ``pll:spec:reference_spur``).
   * - DR-15
     - yes, in the plan
     - Static phase, spur and hold drift were to be measured on a matched
       circuit, where UP and DN charges cancel, so a pump with 30 %
       mismatch would pass; hold drift had no stated starting Vd.
     - Run the three with the stated threshold offsets at fixed seeds, report
       the worst, and start hold drift from both ends of the locked Vd range.
     - Not built yet: pending rows ``mismatch``,
       ``pll:spec:static_phase``, ``pll:spec:reference_spur`` and
       ``pll:spec:hold_drift`` carry the rule.
   * - DR-16
     - yes
     - No transistor bench divided by 7 or 9, so a divide-by-9 path too slow
       at slow would pass every row at N = 8.
     - A divider bench at every corner.
     - Bench ``divider`` (row divider_count): N = 7, 8 and 9 at their rates
       from reset, then one run 5 % above the band search's highest
       frequency (band 0 at Vd = 0: 3.44, 4.62 and 5.91 GHz at slow, typical
       and fast, schematic, sign-off run on commit 54d5790) through every
       nsel change, 7, 8, 9, 7, 9, 8, 7. From the
       cycle after a change the new N must hold exactly; the change cycle
       may hold any count between the two ratios. The divider counted
       exactly at every corner, so it is unchanged.
