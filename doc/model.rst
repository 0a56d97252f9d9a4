.. ============================================================================
.. model.rst: real-number loop model datasheet
.. ============================================================================

Real-number loop model
======================

1. Design
---------

The loop model is real-valued SystemVerilog that runs in Icarus Verilog
(``iverilog -g2012``, version 13) and in any simulator that accepts the same
language subset. Each analog block of the IP is one module in ``model/``, and
``pll_model`` closes the loop around the synthesisable controller
``pll_ctrl`` from ``rtl/``, so that the start-up sequence, the band search,
the trim and the lock detector all run on the real logic.

The model is event driven. The ring schedules each of its edges from the
control voltage sampled at the edge before, the pump changes its current only
at detector and control edges, and the filter advances its state in closed
form from one event to the next. No fixed time step is used, and a cold start
of 12 us runs in about 2 s of CPU. The model holds no noise.

The blocks are listed in the following table.

======================  ===========  =============================================
File                    Module       Models
======================  ===========  =============================================
model/pll_pfd.sv        pll_pfd      tri-state detector, reset delay, wide flag
model/pll_pump.sv       pll_pump     current per code, turn-on, hold, force, faults
model/pll_filter.sv     pll_filter   fitted transimpedance, preset, output swing
model/pll_ring.sv       pll_ring     banded ring on the measured tuning rows
model/pll_divider.sv    pll_divider  divide by 7, 8 or 9 and its change rules
model/pll_bias.sv       pll_bias     settling after bias_en
model/pll_params.sv     pll_params   parameter file reader
model/pll_model.sv      pll_model    loop top around pll_ctrl
======================  ===========  =============================================

2. Blocks
---------

2.1 Phase detector
   UP rises at a reference edge and DN at a feedback edge while ``pfd_en`` is
   high. Once both are high they fall together ``pfd.reset_delay`` later, and
   edges that arrive during the reset are lost, as in the NAND detector. A low
   ``pfd_en`` holds both in reset and cuts a pulse in flight short.

   The wide flag is taken from the same edges as in the transistor detector.
   UP is sampled ``pfd.reset_delay + pfd.wide_late`` after each reference edge
   and DN ``pfd.reset_delay + pfd.wide_early`` after each feedback edge, and
   ``wide`` is updated at the reference sample to the OR of both. Feedback
   late by ``pfd.wide_late`` or more, or early by ``pfd.wide_early`` or more,
   therefore raises wide, and so does a missing feedback edge, since UP then
   stays high. The size of the phase error is never compared with a
   threshold.

2.2 Charge pump
   A switch conducts once its UP or DN pulse has lasted ``pump.ton``, so
   pulses shorter than that deliver no charge (the dead zone). The source
   delivers ``icp x pump.iunit_up + pump.offset_up`` and the sink
   ``icp x pump.iunit_dn + pump.offset_dn``, the fitted lines through the
   codes, and code 0 delivers nothing.
   ``fup`` and ``fdn`` turn the source or the sink on with no turn-on delay,
   and ``hold`` turns both off, overriding the detector and the force inputs.
   The pump delivers no current until the bias has settled. A positive
   current raises Vd.

2.3 Loop filter
   The filter gives the differential control Vd from the pump current I
   through the fitted transimpedance

   .. math::

      \frac{V_d}{I} = \frac{2\,(1 + s\,r_3 c_2)}{s\,c_2\,(1 + s\,\tau_p)(1 + s\,\tau_o)}

   with ``filter.r3``, ``filter.c2``, ``filter.tau_p`` (the third pole,
   2 C1 Rx) and ``filter.tau_o`` (the op-amp's own pole). Its three states are
   the current through the third pole, the sum of the two C2 voltages and the
   op-amp output. Between events the current is constant, and each state is
   advanced over the interval by its exact solution, as in a discrete-time
   loop filter. The two poles may coincide.

   While ``preset`` is high each C2 is shorted, so Vd settles to 2 I r3
   through the two poles. The op-amp output stops at ``filter.vd_min`` and
   ``filter.vd_max``, while the C2 voltage goes on integrating the pump
   current, as it does in the transistor filter once the summing nodes leave
   vcm. After the current reverses, the output leaves the rail only when the
   unclipped control has come back inside the swing. The swing ends are the
   controls at which the op-amp's gain has fallen 6 dB from its gain at
   Vd = 0, well inside the op-amp's hard rail.

2.4 Ring oscillator
   The frequency of each band follows the measured rows of that band through
   a monotone piecewise-cubic curve in Vd (Fritsch and Carlson slopes), never
   a line over the whole range. Each half period is 1/(2 f) at the control
   sampled on the edge that opens it, and edges are placed on an exact real
   time line, so the 1 fs rounding of the simulator does not accumulate.
   Every band must have at least two rows, and the frequency must rise with
   Vd.

2.5 Divider
   The divider counts rising ring edges and gives a feedback edge every N
   edges, ``divider.delay`` after the ring edge, with N = 7, 8 or 9 for
   ``nsel`` = 00, 01 or 10. The output is high for N/2 edges, rounded down.
   A new ratio is taken when a cycle opens. While ``div_rst`` is high the
   count is held at zero and the output low, and the first feedback edge after
   release comes N ring edges later.

2.6 Bias
   The bias output is valid ``bias.settle`` after ``bias_en`` rises and drops
   at once when it falls.

3. Parameters
-------------

The model reads its parameters from the file named by ``+params=FILE``. Each
line holds one ``key value`` pair in SI units, or one ring row
``ring BAND VD FREQ``, and ``#`` starts a comment. An unknown or repeated key,
a repeated ring row, a value that does not parse, a missing key and a band
with fewer than two rows each stop the run. So does a value out of its range:
the supply, the detector's delays, the pump's steps, r3, c2 and
``filter.vd_max`` must be positive, the other delays and poles must not be
negative, ``filter.vd_min`` must be negative, and each side of the pump must
deliver current at code 1. A file may hold at most 512 ring
rows, and at most 32 in one band. The keys are given in the
following table, with the values of the typical case file.

===================  =====  ============  =========================================
Key                  Unit   Typical       Meaning
===================  =====  ============  =========================================
vdd                  V      0.70          supply, bounds the control swing
pfd.reset_delay      s      39.7e-12      UP and DN overlap at each reset
pfd.wide_early       s      29.5e-12      feedback this early or more raises wide
pfd.wide_late        s      29.5e-12      feedback this late or more raises wide
pump.iunit_up        A      0.639e-6      source current per code step
pump.iunit_dn        A      0.639e-6      sink current per code step
pump.offset_up       A      48.6e-9       source current at code 0 of the line
pump.offset_dn       A      48.6e-9       sink current at code 0 of the line
pump.ton             s      1.18e-12      switch turn-on
filter.r3            ohm    12.5e3        zero resistor of each side
filter.c2            F      18.5e-12      integrating capacitor of each side
filter.tau_p         s      5.64e-9       third pole, 2 C1 Rx
filter.tau_o         s      0.293e-9      op-amp pole
filter.vd_max        V      0.358         top of the swing, op-amp gain 6 dB down
filter.vd_min        V      -0.358        bottom of the swing, op-amp gain 6 dB down
divider.delay        s      23.5e-12      ring edge to feedback edge
bias.settle          s      14.8e-9       bias settling after bias_en
ring                 -      66 rows       band 0..15, Vd in V, frequency in Hz
===================  =====  ============  =========================================

The case files ``tests/cases/typical.params``, ``slow.params`` and
``fast.params`` are written by bench ``model`` (section 8.1) from schematic runs at each
corner, on the commit that each file's header names. Each holds 66
ring rows: every band at Vd = 0 and at both ends of the fitted swing, and the
band kept at each rate at -0.3, -0.15, +0.15 and +0.3 V and 40 mV either side
of its lock point. The controller bench and ``make cold_start`` read them.
``python3 -m rouleau.model case PARAMS OUT`` runs the cold starts and loop
figures of section 8.2 from a case file without the fits. With
``--iunit-up-scale=X`` or ``--iunit-dn-scale=X`` it runs them on a copy in
OUT whose pump unit current is scaled, and the case file is left as it is.

The provisional files that came before them are kept in
``tests/cases/provisional/``, where the model's own tests read them, and are
generated by ``tests/cases/provisional_params.py``. Their ring rows are the
oscillator bench's tuning tables at the corner (schematic, run on commit
ce739a9, bands 0 to 15 at Vd = -0.3, 0 and +0.3 V), with band 4 at typical
taken from a ring_tran sweep at 50 mV steps (schematic). The filter takes the
plan's R3, C2, C1 and Rx scaled by rscale and cscale, with the op-amp pole at
400 MHz at every corner, and the control swing is +-(vdd/2 - 0.1) V. The pump
turn-on and the divider delay are the typical figures of the pump_tran and
divider_tran benches at every corner, the pump has no offset, and the bias
settling is the plan's budget.

4. Assertions
-------------

Every block checks its inputs and state and reports a failure with
``$error``, whose line starts with ``ERROR:``. ``rouleau/icarus.py`` fails a
run on any such line and on any ``FATAL:`` line, and the runners print the
total as the figure ``assertions``. The first 20 failures of a block are
printed and all are counted. Inputs are checked 1 fs after they change,
because the logic's reset passes through unknown values within one time step.
The checks are listed in the following table.

==========  ===============================================================
Block       Fails when
==========  ===============================================================
params      the file cannot be read, or a line, key or row is bad (fatal)
model       the control swing lies beyond +-vdd (fatal)
pfd         an input is unknown, UP and DN overlap longer than the reset
            delay, or the detector is enabled before its parameters load
pump        a control input or icp is unknown, fup and fdn are both high,
            or the pump is driven before the bias settles
filter      preset is unknown, the state is not a number, or set_vd is
            given a value outside the swing
ring        band is unknown, Vd lies outside the rows of the band, a band
            does not rise with Vd, or the frequency is not positive
divider     nsel is not 00, 01 or 10, nsel changes with the PFD enabled,
            or div_rst is unknown
bias        bias_en is unknown
==========  ===============================================================

5. Running the model
--------------------

5.1 Runners
   Two testbenches drive the model. ``tb/cold_start.sv`` releases presetn at
   10 ns, writes the RATE register, releases rst_n at 40 ns and runs the real
   logic from reset. ``tb/from_state.sv`` holds the logic in reset, forces its
   outputs to the given band, icp and nsel with the PFD enabled, sets the
   control with ``set_vd`` and starts the ring so that the first feedback edge
   comes at the given phase from the first reference edge (1.25 ns). Their
   plusargs are given in the following table.

   ==============  ==========  ==================================================
   Plusarg         Runner      Meaning
   ==============  ==========  ==================================================
   +params=FILE    both        parameter file
   +cycles=N       both        reference cycles to log
   +log=FILE       both        cycle log (cold_start.log or from_state.log)
   +nsel=0|1|2     both        ratio 7, 8 or 9 (cold start default 1)
   +band=B         from_state  band 0..15
   +icp=C          from_state  pump code 1..31
   +vd=V           from_state  starting control, within the swing
   +phase=S        from_state  first feedback edge minus first reference edge
   ==============  ==========  ==================================================

5.2 Cycle log
   The log holds one line a reference cycle with the columns of the following
   table, after a header line that starts with ``#``, and then the figures as
   ``name = number``.

   ========  ====================================================================
   Column    Content
   ========  ====================================================================
   t_ref_s   time of the reference edge, s
   err_s     nearest feedback edge minus the reference edge, within half a
             period, s (positive when feedback is late, nan when none)
   vd_v      control at the reference edge, V
   band      band code
   icp       pump code
   state     sequencer state, STATUS[4:0], read over APB every 30 ns
             (0 in from_state)
   lock      pll_ctrl locked
   cal_fail  pll_ctrl cal_fail
   ========  ====================================================================

   The figures are given in the following table.

   ===========  ==========  ======================================================
   Figure       Runner      Meaning
   ===========  ==========  ======================================================
   lock_us      both        first cycle from which every later cycle is within
                            20 ps (nan if the last cycle is not)
   locked_us    cold_start  time since which locked has been high (nan if low)
   err_last_ps  both        largest error of the last 100 cycles (20 in
                            from_state)
   band, icp    cold_start  codes at the end
   difference   cold_start  trim difference D of pll_ctrl, as read in COUNT
   vd_v         both        control at the end
   locked       cold_start  locked at the end
   cal_fail     cold_start  cal_fail at the end
   clipped_us   both        time the op-amp output spent at its swing
   assertions   both        model assertions counted
   cycles       both        cycle lines written
   ===========  ==========  ======================================================

5.3 Hooks
   A testbench can reach the following points of ``pll_model``.

   ========================  =========================================================
   Hook                      Use
   ========================  =========================================================
   u_ring.offset             real, fractional frequency offset on every band
   u_filter.set_vd(v)        task, sets the control as if settled with no current
   u_pump.stuck              logic [1:0], force 01 to hold the source on, 10 the sink
   fb_tree_delay             parameter, s, insertion delay of fb_clk into pll_ctrl
   dn_delay                  parameter, s, delay of DN into pll_ctrl
   start_ring                parameter, 0 leaves the ring stopped until u_ring.start(t)
   u_divider.preload()       task, the next ring edge opens a divider cycle
   u_bias.settle_now()       task, the bias is valid at once
   u_ring.curve(b, v)        function, frequency of band b at control v, Hz
   u_filter.vd_min, vd_max   real, the control swing read from the parameters
   assertions()              function, model assertions counted so far
   ========================  =========================================================

   ``tb/ref_clock.sv`` gives the reference (400 MHz, first edge at 1.25 ns)
   with the tasks ``stop()``, ``restart()`` (edges return on their old time
   line), ``set_frequency(hertz)`` and ``step_phase(seconds)``, each taking
   effect at the next rising edge.

5.4 Commands
   ``python3 -m rouleau.icarus cold-start --params FILE --nsel N --cycles C``
   builds and runs the cold start in ``build/model`` and prints its figures
   and CPU time, and ``from-state`` takes ``--band``, ``--icp``, ``--vd`` and
   ``--phase`` as well. It exits non-zero on a compile error, an assertion, a
   missing or garbled log, or a run that ends early. ``make cold_start
   CORNER=slow NSEL=2`` runs it on a case file.

   In a chip team's own simulation the model is compiled with the logic, for
   example::

      iverilog -g2012 -I tb -s cold_start -o cold_start.vvp \
          model/*.sv rtl/*.sv tb/ref_clock.sv tb/cycle_log.sv tb/cold_start.sv
      vvp -n cold_start.vvp +params=tests/cases/typical.params +nsel=1 +cycles=4800

   Every model file carries ``timescale 1ps/1fs``. Note that the delays of
   the model are real numbers, so the precision must stay at 1 fs or finer.

6. Results
----------

The cold start was run from reset at each rate and corner with the
provisional case files ``tests/cases/CORNER.params``, through the logic of
commit 278f6da, on commit 5f4755e (``make cold_start``, 4800 reference
cycles, 12 us). Every figure is from the model, whose ring rows come from
schematic runs. The results are given in the following table, where lock is
the time from reset to within 20 ps, held to the end of the run.

=======  ====  =======  =========  ====  ===  ==========  ==========  =====
Corner   N     Lock     Locked     Band  icp  Vd at lock  Assertions  CPU
=======  ====  =======  =========  ====  ===  ==========  ==========  =====
typical  7     5.46 us  6.03 us    6     13   -55.6 mV    0           1.8 s
typical  8     5.49 us  6.05 us    4     10   -48.1 mV    0           2.0 s
typical  9     5.37 us  5.94 us    3     14   +34.9 mV    0           1.9 s
slow     7     6.02 us  6.55 us    2     13   +103.0 mV   0           1.7 s
slow     8     6.13 us  6.65 us    1     13   +155.0 mV   0           2.0 s
slow     9     6.09 us  6.62 us    0     13   +133.9 mV   0           1.7 s
fast     7     4.89 us  5.50 us    15    15   -132.3 mV   0           1.5 s
fast     8     5.07 us  5.68 us    13    16   +16.5 mV    0           1.9 s
fast     9     5.10 us  5.70 us    10    16   +23.5 mV    0           2.0 s
=======  ====  =======  =========  ====  ===  ==========  ==========  =====

Locked is the time at which pll_ctrl raised locked. CPU is the simulator's own
time on the design machine, shared with other runs, and a whole run with its
build took 2.0 to 3.2 s of wall time. At 3.2 GHz the model locks at band 4 and
-48.1 mV at typical, band 1 and +155.0 mV at slow and band 13 and +16.5 mV at
fast, against band 4 at -46.8 mV, band 1 at +151.7 mV and band 13 at +10.6 mV
for the transistor loop bench's calibration on commit 54d5790 (schematic).

7. Limits
---------

The model holds no device noise and no supply or substrate coupling. The
ring's frequency responds to the control with no delay of its own, the bias
output is a step, and the divider counts exactly at every frequency. The
model's control stops at its swing, where the transistor control goes on
rising more slowly as the op-amp's gain falls (section 8.6). While the
output is clipped, the filter integrates the whole pump current, which the
transistor pump keeps up only while its outputs stay within their
compliance.

8. Model bench
--------------

8.1 Fits
   Bench ``model`` (``rouleau/model.py``) fits every parameter of the model at
   the corner from the schematic blocks, through the corner's header and the
   blocks' netlists, writes the parameter file into its run folder, and runs
   the cold start from reset at N = 7, 8 and 9. Each fit and its source are
   given in the following table.

   ===============  ===================================  ====================================
   Parameter        Run                                  Fit
   ===============  ===================================  ====================================
   filter.r3, c2,   benches/model_filter.sp, AC, with    fit of the transimpedance, magnitude
   tau_p, tau_o     the ring on fst and slw              and phase, 20 kHz to 50 MHz
   filter.vd_max,   benches/filter_swing.sp, the ring    Vd at which the op-amp's gain at
   vd_min           on fst and slw, 1 kHz AC at held     1 kHz has fallen 6 dB from its gain
                    levels of Vd                         at Vd = 0, each side apart
   pump.iunit_up,   benches/pump_dc.sp at codes 4, 10,   slope and intercept of a line
   iunit_dn,        16, 22, 28 and 31, xp and xn at vcm  through the six currents, UP and
   offset_up,                                            DN apart
   offset_dn
   pump.ton         benches/pump_tran.sp, the 40 ps      width at which the line through the
                    and 100 ps UP pulses                 two pulse charges reaches zero
   pfd.reset_delay  PFD deck of rouleau/model.py,        the shorter of the UP and DN widths
                    kit-inverter inputs, no offset
   pfd.wide_early,  the same deck, 0.5 ns reference,     three rounds of three offsets a side
   wide_late        each test after a locked cycle       from 10 to 100 ps, 1 ps at the end
   divider.delay    benches/divider_tran.sp, N = 8       clock edge to feedback edge
                    at 3.2 GHz, one cycle
   bias.settle      benches/bias_op.sp                   last time iref is 1 % off its final
                                                         value
   ring rows        benches/ring_tran.sp, stopped        frequency over spine edges 2 to 7
                    after seven spine edges
   ===============  ===================================  ====================================

   Every band has rows at Vd = 0, where the search runs, and at both ends of
   the fitted swing, so that no control the filter can reach lies outside a
   band's rows. The band that the search will keep at each rate (the band
   whose Vd = 0 frequency lies nearest N x 400 MHz) also has rows at -0.3,
   -0.15, +0.15 and +0.3 V, and at 40 mV either side of the control that
   gives N x 400 MHz along those rows.

8.2 Loop figures
   The open-loop gain is G(s) = Icp Z(s) Kvco / (N s), with Z(s) the fitted
   transimpedance, Icp the mean of the source and sink currents at the code
   that the logic's trim chose in the cold start, and Kvco the
   ring's local gain at that rate's lock point. The lock point is the band
   kept and the mean Vd of the last 100 cycles of the cold start, and the
   gain is the least-squares slope of the band's rows within 50 mV of it.
   The bandwidth is the frequency at which G/(1 + G) falls 3 dB below its DC
   value, and the peaking is its largest magnitude. Lock time is the time
   from reset to the first reference cycle from which every later cycle of
   the 11 us run holds the phase error within 20 ps, with at least 200 such
   cycles at the end. Each figure is printed per rate (``_n7``, ``_n8``,
   ``_n9``), and the row takes the worst rate (the bandwidth nearest a limit
   or beyond one).

   The stability figure ``ktau2_ratio`` is the worse of two ratios at each
   rate, and the worst rate is printed. The first is K tau2 over Gardner's
   bound for the sampled charge-pump loop with a series R C filter, K tau2 <
   4 tau2^2 / (T (T + 2 tau2)) ("Charge-Pump Phase-Lock Loops", section on
   stability), with K = Icp 2 R3 Kvco / N, tau2 = R3 C2 and T = 2.5 ns. That
   bound holds no third pole, so the second ratio is taken from the sampled
   loop with the third pole and the op-amp pole included. The pump's charge
   each cycle is taken as an impulse proportional to the phase error, the
   open loop is T times the sampled impulse response of G(s), and the ratio
   is the present gain over the largest gain at which every closed-loop pole
   in z stays inside the unit circle. For a series R C filter the second ratio
   equals the first to 1e-6, which the tests check. With the fitted poles it
   is a fifth to two fifths of the first at every corner, because the third
   pole (3.6 to 8.2 ns) spreads the proportional kick over more than one
   reference period, so the printed figure is Gardner's.

8.3 Results
   Bench ``model`` was run at each corner with the schematic blocks
   (``signoff sim signoff/pll.toml model --corner C``), on commit 8bcea2c at
   slow, 903f0d1 at typical and e2ccc19 at fast, which hold the same blocks
   and fits. Every figure below is from the model fitted at that corner, at
   the code that the trim chose, and every row is met at every corner. The
   results are given in the following table, where Lock is the lock time, BW
   the closed-loop bandwidth, PM the phase margin, K tau2 the ratio to
   Gardner's bound, Sampled the ratio of the sampled loop with both poles,
   and Vd and Kvco the lock point and the ring's local gain there.

   =======  =  ====  ====  =======  ====  ======  =======  ====  ===  ======  =====
   Corner   N  Lock  BW    Peaking  PM    K tau2  Sampled  Band  icp  Vd      Kvco
               us    MHz   dB       deg   ratio   ratio               mV      GHz/V
   =======  =  ====  ====  =======  ====  ======  =======  ====  ===  ======  =====
   typical  7  5.65  7.22  0.84     71.4  0.0415  0.0084   6     9    -37.9   1.59
   typical  8  5.68  7.25  0.84     71.4  0.0417  0.0084   4     9    -45.9   1.83
   typical  9  5.68  8.15  0.77     71.0  0.0464  0.0093   3     11   +27.9   1.88
   slow     7  6.22  7.35  0.66     69.1  0.0405  0.0157   2     10   +97.7   1.04
   slow     8  6.29  7.23  0.66     69.3  0.0399  0.0154   1     11   +148.6  1.07
   slow     9  6.26  7.46  0.65     69.0  0.0410  0.0159   0     11   +130.7  1.24
   fast     7  5.08  7.27  1.16     71.4  0.0424  0.0125   15    10   -84.0   1.81
   fast     8  5.24  7.98  1.08     71.7  0.0466  0.0137   13    11   +10.8   2.07
   fast     9  5.29  7.91  1.09     71.7  0.0462  0.0136   10    11   +15.9   2.31
   =======  =  ====  ====  =======  ====  ======  =======  ====  ===  ======  =====

   The bandwidth at the lock point lies within 7.22 to 8.15 MHz over the
   nine cases, inside the 6.6 to 9.0 MHz that the trim aims at. The ring's
   local gain at the lock points ranges over 1.59 to 1.88 GHz/V at typical,
   1.04 to 1.24 GHz/V at slow and 1.81 to 2.31 GHz/V at fast. The ring rows
   are run with the controls about the common mode that the bias, the idle
   pump and the filter set at each Vd, as in the oscillator bench. These
   runs wrote ``tests/cases/typical.params``, ``slow.params`` and
   ``fast.params``. With three ngspice runs side by side (ROULEAU_THREADS,
   default 3) the bench took 612 s of CPU at typical, 578 s at slow and
   692 s at fast, of which the cold starts took about 2 s each.

8.4 Model against transistors
   ``make loop_whole CORNER=C`` runs the whole transistor loop from
   calibrated lock, at the code that the model's cold start at N = 8 chose
   from the corner's case file, and then ``make compare``, which starts the
   model from the state of that run (band, code, control and the first phase
   error, N = 8) with the corner's case file, and writes both phase errors
   cycle by cycle to ``doc/records/model_vs_loop-C.txt``. The model is run
   twice, from the control of the transistor run's free run averaged over
   its window (same_vd) and from the control at which the model's ring runs
   at the transistor ring's last free-run frequency (same_f). The runs are
   named in the first line of each record. The whole runs at slow and
   fast are ``make loop_whole`` on commit dc851d0, both at code 11, and the
   largest differences over their 41 cycles are given in the following
   table.

   =======  =======  =========  ==========  =========  =========
   Corner   Control  same_f     Largest     Largest    Last 20
            mV       offset mV  same_vd ps  same_f ps  same_f ps
   =======  =======  =========  ==========  =========  =========
   slow     +148.1   +0.4       19.7        15.9       15.9
   fast     +10.5    +0.3       4.2         1.5        0.6
   =======  =======  =========  ==========  =========  =========

   The ring's offset at slow is gone: the model's ring runs at the
   transistor ring's frequency 0.4 mV from the transistor run's control,
   where 13.3 mV lay at code 16 before the ring bench took the loop's wire
   load, bank start and common mode (the design notes, section 17). At
   slow and code 11 the transistor loop pulls in faster than the model from
   the first cycles: it crosses zero near cycle 20 and reaches -21.8 ps at
   cycle 40, where the model started at the same frequency reaches -6.0 ps.
   The cause is not known yet (pending row ``model_vs_loop_slow``). The
   judged lock row at slow is read on the settling run (section 8.5).

8.5 Step responses
   Bench ``loop`` sets the model beside the transistors on a 100 ps phase
   step and a 0.25 % reference frequency step at every corner, started from
   the state of each transistor run, and prints rows phase_step_match and
   frequency_step_match. The runs, the figure and the results are given in
   the project overview (Results, section 4.1) and in
   ``doc/records/settle-CORNER.txt``.

8.6 Recovery from the rail
   Bench ``rail_recovery`` (``rouleau/railrecovery.py``) drives the
   transistor pump at code 16, the filter and the ring in band 4 past the top
   of the swing and back. The source is forced from 4 ns to 300 ns and the
   sink from 300 ns to 600 ns. The model's pump and filter are run from the
   corner's committed parameter file under the same drive
   (``tb/rail_recovery.sv``), and the bench prints for each the highest
   control and the times after the release at which the control comes back
   inside the model's swing and crosses zero. No row reads these figures.
   The results are given in the following table (``rail_recovery``,
   schematic beside the model, commit 3f1f03d).

   =======  ==========  =========  ===========  ===========
   Corner   Run         Highest    Inside       Through
                        control V  the swing    zero
   =======  ==========  =========  ===========  ===========
   typical  transistor  0.567      3.45 ns      69.20 ns
   typical  model       0.358      3.00 ns      71.18 ns
   slow     transistor  0.564      7.17 ns      21.96 ns
   slow     model       0.290      6.00 ns      21.83 ns
   =======  ==========  =========  ===========  ===========

   The transistor control keeps rising beyond the model's swing as the
   op-amp's gain falls. The model holds its output at the swing while C2
   winds up, and crosses zero 1.98 ns late at typical and 0.13 ns early at slow.
   The bench has not been run at fast.
