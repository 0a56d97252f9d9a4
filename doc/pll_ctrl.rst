.. ============================================================================
.. pll_ctrl.rst: loop controller datasheet
.. ============================================================================

Loop controller pll_ctrl
========================

1. Design
---------

``pll_ctrl`` is the synthesisable SystemVerilog controller of the loop. It
brings the loop up from reset, chooses the ring's band, trims the pump current,
detects lock and loss of lock, holds the loop when the reference stops and
flags a calibration it cannot complete. It has three clock domains:

* The reference clock ``ref_clk`` (400 MHz) runs the sequencer, the count
  windows and the lock detector.
* The divided clock ``fb_clk`` runs the fb cycle counter, the reference
  watchdog and the missing-reference flop.
* The bus clock ``pclk`` runs the APB3 register block.

Every signal that crosses between domains passes a two-flop synchroniser
(``ctrl_sync2``) or a toggle handshake (``ctrl_handshake``), as listed in the
following table. The fb domain takes its reset from the reference domain,
because fb has no clock while the divider is held in reset.

=====================  ========  =========  ===================================
Signal                 From      To         Crossing
=====================  ========  =========  ===================================
wide                   PFD       ref        u_ref_flag_sync (two-flop)
lost, missing          fb        ref        u_ref_flag_sync (two-flop)
fb count, Gray coded   fb        ref        u_count_sync.u_gray_sync (two-flop)
reference tick, Gray   ref       fb         u_fb_monitor.u_tick_sync (two-flop)
arm, acknowledge       ref       fb         u_fb_monitor.u_control_sync (two-flop)
configuration          pclk      ref        u_config_handshake (handshake)
status copy            ref       pclk       u_status_handshake (handshake)
rst_n                  pin       ref, fb    u_ref_reset_sync, u_fb_monitor.u_reset_sync
presetn                pin       ref        u_bus_ready_sync
rst_n and presetn      pins      ref, pclk  u_link_ref_reset, u_link_bus_reset
=====================  ========  =========  ===================================

DN is the one input taken without a synchroniser. The missing-reference flop
samples it on the falling edge of fb, half a cycle away from the edges at
which DN changes in lock, and DN is steady high when a reference edge is
missing.

The configuration and status words, their field order and the reset
values of the rate, the trim target (44) and the icp override (16) are
defined once, in the package ``pll_ctrl_pkg``, which must be compiled ahead
of the modules.
The modules are listed in the following table, one a file in ``rtl/``.

======================  =====================================================
Module                  Function
======================  =====================================================
pll_ctrl_pkg            configuration and status words, reset values
pll_ctrl                top, domain wiring, hold and lock outputs
ctrl_sequencer          start-up, band search, trim, acquisition, relock
ctrl_lock_detect        lock and loss of lock from wide and fb counts
ctrl_fb_monitor         fb counter, reference watchdog, missing-reference flop
ctrl_count_sync         Gray-coded fb count into the reference domain
ctrl_divide             sequential divider for the trim
ctrl_regs               APB3 register block
ctrl_handshake          toggle handshake for a bus across clocks
ctrl_sync2              two-flop synchroniser
ctrl_reset_sync         reset with asynchronous assertion and synchronous release
======================  =====================================================

2. Ports
--------

The ports are given in the following table. The analog controls are
registered in the reference domain, except ``hold`` and ``locked``, which also
take the fb flags directly so that they act while the reference is missing.

=========  =====  ======  =====================================================
Port       Dir    Width   Function
=========  =====  ======  =====================================================
rst_n      in     1       asynchronous reset, active low
ref_clk    in     1       400 MHz reference
fb_clk     in     1       divided clock, after the fb clock tree
wide       in     1       PFD wide flag, synchronised inside
dn         in     1       PFD DN, sampled on the falling edge of fb_clk
pclk       in     1       APB clock
presetn    in     1       APB reset, active low
psel       in     1       APB select
penable    in     1       APB enable
pwrite     in     1       APB write
paddr      in     4       byte address, registers at even addresses
pwdata     in     16      write data
prdata     out    16      read data, zero when not selected
pready     out    1       always high, so every access completes in two cycles
pslverr    out    1       odd address, write to a read-only register, nsel 11
bias_en    out    1       bias enable, high from the first cycle after reset
pfd_en     out    1       PFD enable, high in acquisition and lock
preset     out    1       shorts C2, high except in acquisition and lock
hold       out    1       pump tri-state
fup        out    1       force the pump up (trim)
fdn        out    1       force the pump down (trim)
div_rst    out    1       divider reset, active high
band       out    4       ring band, band 0 is the fastest
icp        out    5       pump code, Icp = icp x 0.625 uA
nsel       out    2       00: N = 7, 01: N = 8, 10: N = 9
locked     out    1       loop locked
cal_fail   out    1       calibration failed, the loop is held
=========  =====  ======  =====================================================

The parameter ``NSEL_RESET`` (default 01) sets the rate taken after reset.

3. Start-up sequence
--------------------

After reset the sequencer runs the steps below. Times are in reference cycles
of 2.5 ns. Every count window is timed on the reference and reads the fb
cycle counter at its two ends, so a window of W cycles at the target frequency
counts W. The divider is reset for the first two cycles of every settling
step, so that fb starts each window at the same phase of the reference and a
count does not depend on where an earlier step or a reference stop left the
phase. Each window is followed by a guard of 4 cycles before its count is
used, which covers the synchroniser delay of a reference loss.

=================  ===========================================  ===============
Step               Action                                       Cycles
=================  ===========================================  ===============
bias               bias_en, hold, preset, divider in reset      120
band search        4 binary steps at Vd = 0, each 16 settling,  4 x 148
                   128 counting, 4 guard
fifth window       the other bracketing band                    148
trim, Vd = 0       preset on, pump held, 16 settling,           528
                   512 counting
trim, forced       preset on, icp = 8, fup or fdn toward the    528
                   lock point, 16 settling, 512 counting
division           icp = 8 x target / difference, rounded       19
preparation        PFD off, divider reset for 3 cycles          6
acquisition        preset off, hold off, PFD on                 at most 1600
=================  ===========================================  ===============

The search starts at band 8 and decides one bit a step from the most
significant down. A band whose count is 128 or more is fast enough and keeps
its bit, so the search ends on the slowest band that reaches the target. The
fifth window then counts the band on the other side of the target: the next
slower band if the last trial kept its bit, or the next faster one (band 0
included) if it did not. The band whose count is nearer 128 is kept, and a
tie goes to the faster band. When the search ends on band 15 with its bit
kept, no slower band exists and the fifth window is skipped.

3.1 Pump trim
   The trim sets icp so that the closed-loop bandwidth is held at the control
   where the loop will lock, not at Vd = 0. The ring's tuning curve is
   steepest near Vd = 0, and at slow the loop locks 0.09 to 0.14 V above it,
   so a gain read across Vd = 0 is too high there.

   Both trim windows are counted with preset on, where C2 is shorted and
   Vd = 2 Icp R3. The first is counted with the pump held, at Vd = 0. A count
   below 512 shows that the ring runs below the target at Vd = 0, so the loop
   will lock above it, and the second window is then counted with the pump
   forced up at icp = 8. Otherwise the pump is forced down. The difference D
   is the forced count minus the Vd = 0 count, taken positive toward the lock
   point. It is proportional to Icp R3 Kvco / N over the half of the curve
   that holds the lock point, and the division gives

   .. math::

      \mathrm{icp} = \mathrm{round}\left(\frac{8 \times \mathrm{target}}{D}\right)

   so one target holds the bandwidth at every rate. The trim counts its own
   Vd = 0 window, and a start with BAND_EN set is trimmed in the same way as
   one after the band search. The two windows take 1056 cycles (2.64 us), as
   many as the up and down windows that they replace.

   The forced control is the code-8 current through 2 R3. With preset on, xp
   and xn sit 0.286 Vd from vcm (the design review, DR-28, against 0.278 for
   (R1 + R2) / 2 R3 in the filter's netlist), so the pump's +-60 mV matching
   window caps a forced control at +-0.21 V. A window centred on a lock point
   of +0.15 V could then span only about +-0.06 V and would keep a third of
   the count difference of a window across Vd = 0, while the one-sided window
   keeps half of it. The forced control at each corner follows from the case
   files ``tests/cases/CORNER.params`` and is given in the following table.

   =======  ========  =======  ===========  ===============
   Corner   Iunit     R3       Forced Vd    xp, xn from vcm
            (uA)      (kohm)   (mV)         (mV)
   =======  ========  =======  ===========  ===============
   typical  0.639     12.51    +-127.9      36.6
   slow     0.713     14.88    +-169.7      48.5
   fast     0.645     10.02    +-103.5      29.6
   =======  ========  =======  ===========  ===============

   The trim's figures at the nine corners and rates are given in the
   following table. They come from the cold starts and loop figures of bench
   ``model`` run on the case files without the fits (``python3 -m
   rouleau.model case``, commit 63b2942, model with ring rows from schematic
   runs). Vd and Kvco are the lock point and the ring's local gain within
   50 mV of it, and Lock is the time from reset to within 20 ps.

   =======  =  ====  ======  ====  ==  ===  =======  =====  =======  ====
   Corner   N  Band  Vd      Side  D   icp  Kvco     BW     Peaking  Lock
                     (mV)                   (GHz/V)  (MHz)  (dB)     (us)
   =======  =  ====  ======  ====  ==  ===  =======  =====  =======  ====
   typical  7  6     -38.9   down  37  10   1.60     8.04   0.78     5.63
   typical  8  4     -47.8   down  38  9    1.83     7.21   0.84     5.69
   typical  9  3     +25.9   up    32  11   1.89     8.14   0.78     5.67
   slow     7  2     +89.2   up    34  10   1.06     7.31   0.66     6.19
   slow     8  1     +138.2  up    32  11   1.09     7.24   0.66     6.28
   slow     9  0     +118.1  up    33  11   1.26     7.48   0.65     6.24
   fast     7  15    -84.3   down  35  10   1.80     7.19   1.17     5.08
   fast     8  13    +10.9   up    32  11   2.06     7.91   1.09     5.24
   fast     9  10    +15.7   up    32  11   2.30     7.86   1.09     5.40
   =======  =  ====  ======  ====  ==  ===  =======  =====  =======  ====

   The bandwidth lies at 7.19 to 8.14 MHz, inside the aim of 6.6 to 9.0 MHz
   (10 % inside each edge of the 6 to 10 MHz row), and lock from reset takes
   at most 6.28 us, 3.72 us inside the 10 us row. The default target of 44
   is kept. One count of D moves the quotient by about 3 %, against a code
   step of 9 to 11 % at the codes chosen. With one count added to or taken
   from every D, at the same lock points, the nine cases lie at 6.72 to
   8.14 MHz at a target of 44, 6.51 to 8.14 MHz at 43 and 7.17 to 8.96 MHz at
   45. Two counts more at slow with N = 8 would give icp = 10 and 6.51 MHz.

   The lock point lies within 30 mV of Vd = 0 at typical with N = 9 and at
   fast with N = 8 and 9, where the Vd = 0 count is 3.6 to 7.1 counts below
   512. A ring 0.7 to 1.4 % faster than its rows there sends the forced window
   to the other side, which reads the steeper half of the curve. From the ring
   rows, that side gives D of about 35, icp = 10 and 7.16 to 7.34 MHz.

   The forced window uses one side of the pump, the source when the lock
   point lies above Vd = 0 and the sink when it lies below, while the locked
   loop uses both. The mismatch was run with ``pump.iunit_up`` or
   ``pump.iunit_dn`` scaled by 0.9 and by 1.1 on copies of the case files
   (``rouleau.model case`` with ``--iunit-up-scale`` and
   ``--iunit-dn-scale``, commit 63b2942, 36 cold starts). A 10 % error on the
   forced side moves D by 2 to 4 counts, about 9 %, and an error on the other
   side leaves D as it is. Over the 36 cases the bandwidth lies at 6.80 to
   8.59 MHz, and where the code did not change it moved by 5 to 6 %, since
   the locked loop takes the mean of the two currents.

   The transistor loop locks at N = 8 on band 4 at -46.8 mV (typical), band 1
   at +151.6 mV (slow) and band 13 at +10.6 mV (fast), as given in the model
   datasheet, section 8.4. At the code that the trim chooses there (9, 11
   and 11), the ring rows give 1.83, 1.04 and 2.06 GHz/V within 50 mV, and
   the fitted loop gives 7.21, 6.85 and 7.91 MHz.

4. Lock and loss of lock
------------------------

The lock detector works on continuous windows of 64 reference cycles and on
the synchronised wide flag. Lock is declared after 256 consecutive cycles with
no wide pulse in which every completed window counted exactly 64. The fb
counter changes on the falling edge of fb, so that in lock its code is steady
at every reference edge and the windows read exact counts.

Lock is thus declared on the PFD's wide flag, whose threshold is the phase
criterion of ``locked``. That threshold was read at 30 ps at typical, 45 ps at
slow and 25 ps at fast (bench ``pfd_tran``, schematic, commit 2218292, in 5 ps
steps), so ``locked`` can rise with a phase error above the 20 ps within which
the lock time of the specification is judged. The 20 ps figure is read from
the phase error of the loop model and of the transistor loop, never from
``locked``.

Loss of lock is declared on wide in 8 consecutive cycles, or on a count error
of 1 or more in two consecutive windows. The loop then stays in acquisition
with its codes and the PFD enabled. If it has not locked 4 us (1600 cycles)
after the PFD was enabled, the band search and trim run once more.

5. Reference loss and hold
--------------------------

While locked, a flop in the fb domain samples ``dn`` on every falling edge of
``fb_clk``. In lock DN is low there, and it is still high when a reference
edge is missing, so the flop asserts ``hold`` and drops ``locked`` within one
fb cycle and keeps band and icp. The rising edge is not used because, once
the fb clock tree delays the flop's clock, it can meet DN's normal reset
pulse in lock.

A watchdog in the fb domain counts fb cycles in which a 4-bit Gray tick from
the reference domain does not move. After 4 such cycles it sets the loss
flag, which also asserts ``hold``. The two flags stay set until the reference
domain acknowledges them through a two-flop synchroniser, so a stop is seen
even though the reference domain has no clock while it lasts.

When the reference returns, the reaction depends on the step that was
interrupted:

* In bias nothing is detected, because fb has no clock, and the bias count
  resumes.
* In the band search, the fifth window, the trim or the division, the window
  is discarded and the band search starts again.
* In preparation, acquisition or lock, the loop reacquires with the kept band
  and icp. Preset stays off, so that the held control is kept. If that fails
  for 4 us, the band search runs again.

6. Rate change, restart and resets
----------------------------------

A write to RATE or a restart through CONTROL disables the PFD, holds the
pump, sets preset and resets the divider. The new nsel is applied two cycles
later, with the PFD already disabled, and the band search and trim follow. A
write made during bias takes the new rate and lets the bias count run on.

The trim target and the overrides (TRIM, OVERRIDE) are latched into the
sequencer at a restart, at a rate write and with the first configuration
copy after ``rst_n``. A write at any other time changes the register and
reaches the reference domain, but the calibration under way and the codes in
use are kept until the next restart or rate write. A search started again by
a reference loss or a failed acquisition uses the latched values.

Every configuration copy carries counts of the rate writes, restarts and
clear commands, and a count that moved since the last copy is the command.
The two sides of both handshakes are reset together whenever ``rst_n`` or
``presetn`` is low, so that their toggles always start in step. The
reactions to each reset are given in the following table.

=================  ==========================================================
Reset              Reaction
=================  ==========================================================
rst_n              The sequencer restarts from bias. Once the first status
                   copy reaches the bus side, the registers are sent again,
                   and the search waits in bias for this copy. The counts in
                   the first copy are taken as they stand, so they relock
                   nothing, and RATE, TRIM and OVERRIDE apply.
presetn            The registers take their reset values and the loop runs
                   on. The first status copy after the reset carries the
                   reference side's own settings and counts, and the
                   registers not written since the reset take them back, so
                   RATE reads the running rate and no command is seen. A
                   write made in the meantime is kept and acts as usual.
both               As ``rst_n``. If ``presetn`` is still low at the end of
                   bias, the loop starts on the reset values.
=================  ==========================================================

The search thus needs ``pclk`` running once ``presetn`` is high, and the read
registers show the reset values for the few cycles until the first status
copy arrives.

7. Calibration failure
----------------------

``cal_fail`` is raised and the loop is held (hold and preset high, PFD off)
when any of the following occurs. Its cause is kept in STATUS.

* The kept band's count differs from 128 by 10 or more (7.8 % of the
  target). This flags 3.30 GHz on band 0 at N = 9 (-8.3 %) and passes half of
  a 13.4 % band step (6.7 %).
* The trim difference is zero or less.
* The divided icp is outside 1 to 31.
* The loop has not locked 4 us after the PFD was enabled, after one new
  search.

A restart or a rate write clears ``cal_fail`` and its cause.

8. Registers
------------

The registers are 16 bits at even byte addresses. The following table lists
them with their reset values.

=======  =========  ======  =======  ==========================================
Address  Name       Access  Reset    Content
=======  =========  ======  =======  ==========================================
0x0      CONTROL    W       0x0000   commands, reads 0
0x2      RATE       RW      0x0001   nsel, a write relocks
0x4      STATUS     R       0x0000   state, flags, causes, events
0x6      BAND       R       0x0000   kept band and its count
0x8      ICP        R       0x0000   trimmed icp
0xA      COUNT      R       0x0000   last trim difference
0xC      OVERRIDE   RW      0x1000   band and icp overrides
0xE      TRIM       RW      0x002C   trim target
=======  =========  ======  =======  ==========================================

The read-only registers are a copy of the reference domain's state, renewed
through a handshake every few cycles of the slower clock. They read 0 until
the first copy arrives after reset. The fields are given in the following
table.

=========  =======  ==========  ===============================================
Register   Bits     Field       Meaning
=========  =======  ==========  ===============================================
CONTROL    0        RESTART     write 1: relock from the band search
CONTROL    1        CLEAR       write 1: clear REF_LOST and LOCK_LOST
RATE       1:0      NSEL        00: N = 7, 01: N = 8, 10: N = 9 (11 refused)
STATUS     4:0      STATE       sequencer state, in the table below
STATUS     5        LOCKED      loop locked
STATUS     6        CAL_FAIL    calibration failed
STATUS     7        HOLD        pump held
STATUS     8        REACH       kept band beyond reach
STATUS     9        TRIM        trim difference zero or less
STATUS     10       ICP         divided icp outside 1 to 31
STATUS     11       NO_LOCK     no lock after one new search
STATUS     12       REF_LOST    a reference loss was seen
STATUS     13       LOCK_LOST   loss of lock was seen
BAND       3:0      BAND        kept band
BAND       15:8     COUNT       count of the kept band, saturated at 255
ICP        4:0      ICP         trimmed or overridden icp
COUNT      15:0     DIFFERENCE  trim difference D, two's complement
OVERRIDE   3:0      BAND        band used when BAND_EN is set
OVERRIDE   4        BAND_EN     skip the band search
OVERRIDE   12:8     ICP         icp used when ICP_EN is set
OVERRIDE   13       ICP_EN      skip the trim
TRIM       7:0      TARGET      trim target
=========  =======  ==========  ===============================================

Overrides and the trim target take effect at the next restart or rate
write (section 6). Writes never wait (``pready`` is always high). A write made
while the previous one is still crossing to the reference domain is sent again
once the handshake is free, and commands are counted rather than toggled, so
that two of them never cancel.

The state codes in STATUS are listed in the following table.

====  ======================  ====  ======================
Code  State                   Code  State
====  ======================  ====  ======================
1     bias                    11    trim, Vd = 0 count
2     search start            12    trim, forced settling
3     search settling         13    trim, forced count
4     search count            14    division
5     search decision         15    preparation
6     fifth settling          16    acquisition
7     fifth count             17    locked
8     fifth decision          18    calibration failed
9     trim start              19    rate change
10    trim, Vd = 0 settling
====  ======================  ====  ======================

9. Verification
---------------

Bench ``logic`` (``python3 -m rouleau.logic``) lints the RTL with
``verilator --lint-only -Wall``, runs every case of ``tb/pll_ctrl_tb.sv``
around the real-number loop model, two at a time, and runs the reset test
``tb/pll_ctrl_reset_tb.sv``. It prints ``failures`` (failed checks, lint
messages, unparsed log lines, crashes and build errors) and
``unknown_outputs`` (outputs unknown at any scan in reset or in the 2 us
after it). The model's parameters come from tests/cases, one file a corner.
A case stopped by the reference is compared with the undisturbed cold start
at the same corner and rate, which the bench runs first.

The cases and their figures are given in the following table. They come from
the model with the case files ``tests/cases/CORNER.params`` (bench
``logic``, run on commit 2739c58 one case at a time), which took 154 s of
wall time and 154 s of CPU for 125 cases. Every case passed.

====================  =======  ========  ==================================================
Case                  Corner   N         Figure
====================  =======  ========  ==================================================
cold start            typical  7, 8, 9   lock after 6.16, 6.22, 6.20 us, icp 10, 9, 11
cold start            slow     9         lock after 6.63 us on band 0, icp 11
cold start            fast     7, 8      lock after 5.67 us on band 15, 5.84 us on band 13,
                                         icp 10, 11
rate change (6)       typical  all       relock 5.84 to 5.98 us after the write
stop in search 1..5   slow     9         band and icp as undisturbed, relock 6.35 us
stop in trim windows  slow     9         band and icp as undisturbed, relock 6.34 to 6.35 us
stop in bias          slow     9         band and icp as undisturbed, relock 6.53 us
stop in acquisition   slow     9         relock 1.72 us after the return
stop in lock          slow     9         hold 1.11 ns after the missing edge, held
                                         frequency -0.028 %, relock 0.84 us
stop in search 1..4   fast     7         band and icp as undisturbed, relock 5.38 to 5.39 us
stop in trim windows  fast     7         band and icp as undisturbed, relock 5.38 to 5.39 us
stop in search 5      fast     8         band and icp as undisturbed, relock 5.56 us
stop in lock, delays  typical  8         fb tree 50 ps, DN 20 ps: hold 1.31 ns, held
                                         frequency -0.048 %, relock 0.84 us
lock with delays      typical  8         no hold pulse and no loss of lock in 2 us
band override         slow     9         BAND_EN on band 0: icp 11 as the cold start,
                                         D = 33, lock after 4.78 us
band override         fast     7         BAND_EN on band 15: icp 10 as the cold start,
                                         D = 35, lock after 4.19 us
band override         typical  8         BAND_EN on band 4: icp 9 as the cold start,
                                         D = 38, lock after 4.38 us
largest step, 12 pts  slow     9         13.4 % step, band 0 or 1 kept, Vd -0.121 to
                                         +0.145 V at lock, lock 5.97 to 6.68 us
largest step, 12 pts  typical  8         9.9 % step, band 0 or 1 kept, Vd -0.243 to
                                         +0.139 V at lock, lock 5.84 to 6.34 us
reset of rst_n (2)    slow     9         pulse after 1 or 2 copies: rate as written, band and
                                         icp as undisturbed, relock 6.63 us
reset of rst_n (2)    fast     7         the same, relock 5.67 us
reset of presetn (2)  slow     9         in lock or in the search: no new start and no loss
                                         of lock, rate and codes kept
reset of presetn (2)  fast     7         the same
write in a step (10)  slow     9         TRIM 22 and OVERRIDE written in each step: codes as
                                         undisturbed, then band 0 icp 7 with no search or trim,
                                         then icp 5 from D = 33
write in a step (10)  fast     8         the same on band 13, then icp 6 from D = 32
stop in trim start    slow     9         2 to 1000 ns in each of the first 3 cycles (15): band
                                         and icp as undisturbed, relock 4.47 us after the
                                         return, or 6.35 us when seen (first cycle, 10 ns on)
stop in trim start    fast     8         the same (15), relock 3.67 to 3.70 us, or 5.56 to
                                         5.71 us when seen
band too fast         typical  8         band 15 at 1.12 of target: cal_fail at 1.79 us
band too slow         typical  8         band 0 at 0.88 of target: cal_fail at 2.16 us
band 0 at 3.50 GHz    slow     9         locks on band 0 at 6.50 us
band 0 at 3.30 GHz    slow     9         cal_fail at 2.16 us
band 0 at top swing   fast     7         ring at 7.19 GHz: cal_fail at 13.8 us, fb counted
                                         exactly
band 0 at top swing   slow     9         ring at 4.01 GHz: lock at 4.85 us, fb counted
                                         exactly
slip of 0.3 %         typical  8         loss of lock 0.27 us after the slip
no lock               typical  8         pump held down in acquisition: cal_fail at 17.4 us
registers             typical  8         17 checks of reset values, errors, read-back,
                                         trim target and overrides
reset test            none     none      0 unknown outputs
lint                  none     none      0 messages
====================  =======  ========  ==================================================

The largest-step cases place the target 1 % inside each end of the largest
step between adjacent bands at Vd = 0 and at ten points across it, by an
offset on the ring's frequency. At fast with N = 7 the search ends on band 15
with its bit kept, so no fifth window runs there, and the stop in the fifth
window at fast runs at N = 8. In the top-swing case the band is set to 0
through OVERRIDE and Vd to the top of the swing as the PFD is enabled. In the
band-override cases BAND_EN is set to the band that the cold start kept, and
the trim must choose the cold start's icp. The resets run at N = 9 and 7,
away from the reset rate of N = 8, so that a fall-back to it shows. The
reference is stopped for 1 us, 1 ps after a falling edge, so the stops fall
at one phase of the reference. The model holds no noise, so no false loss of
lock over long runs is judged here.
