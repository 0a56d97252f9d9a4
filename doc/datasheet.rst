.. ============================================================================
.. datasheet.rst: rouleau-clock clock generator datasheet
.. ============================================================================

rouleau-clock 3.2 GHz clock generator
=====================================

1. Description
--------------

rouleau-clock is an integer-N clock generator for the PHY of a wide
stacked-memory interface, designed on the ASAP7 0.7 V FinFET predictive
models. It multiplies a 400 MHz reference by 7, 8 or 9 to 2.8, 3.2 or
3.6 GHz, and drives an in-phase and a quadrature clock spine. The loop is a
type-II, third-order charge-pump PLL with a differential active filter and a
four-stage ring oscillator with a 4-bit band bank. A digital controller
(``pll_ctrl``) brings the loop up from reset, chooses the band, trims the pump
current to hold the bandwidth near 7.5 MHz at every rate and corner, and
detects lock.

The IP is delivered as:

* hand-written SPICE subcircuits of the analog blocks (``spice/``), one block
  a file, and the loop top ``spice/pll.sp``;
* the synthesisable SystemVerilog controller (``rtl/``), described in the
  controller datasheet;
* a real-number SystemVerilog model of the loop (``model/``) that closes
  around the real controller, described in the model datasheet, with a
  fitted parameter file for each corner (``tests/cases/CORNER.params``).

The design is pre-layout. Every transistor figure below is from schematic
netlists with a 0.15 fF load on every local net. The controller alone has a
routed layout, from the kit's stock OpenROAD flow (section 12).

2. Block diagram
----------------

The blocks are connected as follows.

::

             +-----+ up,dn  +------+ xp,xn  +-----------------+ fst,slw +-----------------+ ph0..ph7
   ref ----->| pfd |------->| pump |------->| filter + opamp  |-------->| ring + band bank|---+
             +-----+        +------+        +-----------------+         +-----------------+   |
                ^ fb           ^ iref          ^ vcm, vbn                   ^ band[3:0]        |
                |              |               |                                              v
                |           +------+           |                         clkbuf I (ph0), Q (ph2),
                |           | bias |-----------+                         dummies on ph1, ph3..ph7
                |           +------+                                              |
                |                                                                 v  400 fF spines
                +---------------------- divider /7 /8 /9 <------------------- clki

   pll_ctrl: ref_clk, fb_clk, wide, dn  ->  bias_en, preset, hold, fup, fdn, pfd_en,
             band[3:0], icp[4:0], nsel[1:0], divider reset; APB3 on pclk

The pump steers its currents into the filter's virtual ground, and the filter
drives complementary fast (fst) and slow (slw) controls about one common
mode, vcm = vdd/2. Both controls raise the ring's frequency as the
differential control Vd rises. The band bank switches binary-weighted
capacitors on every stage output, band 0 being the fastest.

3. Ports and registers
----------------------

The analog top ``pll`` (``spice/pll.sp``) has the ports listed in the
following table. Logic inputs are full-swing CMOS on vdd.

==============  =========  ===================================================
Port            Direction  Function
==============  =========  ===================================================
ref             in         400 MHz reference
bias_en         in         bias enable
pfd_en          in         PFD enable (low holds UP and DN low)
preset          in         filter preset: both controls at vcm
hold            in         pump tri-stated, codes kept
fup, fdn        in         forced pump current up or down (trim window)
rst             in         divider reset
nsel1, nsel0    in         divide ratio: 00 N = 7, 01 N = 8, 10 N = 9
band3..band0    in         ring band, 0 fastest
icp4..icp0      in         pump current code, 1 to 31
clki, clkq      out        in-phase and quadrature clocks onto the spines
fb              out        divided clock to the PFD and the controller
wide            out        PFD flag: phase error beyond the lock window
vdd, vss        supply     0.7 V +-5 %, one supply for every block
==============  =========  ===================================================

The controller's ports, its eight 16-bit APB3 registers and its clock
crossings are given in the controller datasheet (sections 2 and 8). The
registers are summarised in the following table.

=======  =========  ======  ==================================================
Address  Name       Access  Content
=======  =========  ======  ==================================================
0x0      CONTROL    W       restart, clear flags
0x2      RATE       RW      divide ratio, a write relocks
0x4      STATUS     R       state, locked, cal_fail, hold and causes
0x6      BAND       R       kept band and its count
0x8      ICP        R       trimmed pump code
0xA      COUNT      R       last trim difference
0xC      OVERRIDE   RW      band and pump code overrides
0xE      TRIM       RW      trim target
=======  =========  ======  ==================================================

4. Operating conditions
-----------------------

Every figure is given at the three corners in the following table. The
ideal resistors and capacitors carry a +-20 % spread, and each local net
carries a 0.15 fF wire load.

==========  =======  =======  ===========  ========  ============
Corner      Process  Supply   Temperature  R and C   Wire load
==========  =======  =======  ===========  ========  ============
typical     tt       0.70 V   25 C         nominal   0.15 fF
slow        ss       0.665 V  125 C        +20 %     0.15 fF
fast        ff       0.735 V  -40 C        -20 %     0.15 fF
==========  =======  =======  ===========  ========  ============

The reference is 400 MHz. Each clock spine is a 400 fF load. The supply
must be the quiet analog supply of section 13.2, because the ring has no
regulator.

5. Results
----------

The following table gives every row of the specification and of the project
at each corner, from the sign-off run named in its first line (``make test``,
that is ``signoff run signoff/pll.toml``, run by ``.ci/run`` on a fresh
clone). Column "from" says where each figure comes from: the model (fitted
to schematic runs at the same corner in the same run), schematic netlists
with wire loads, the RTL, or the routed logic with the flow's extracted
parasitics (section 12). A cell left empty is a corner where the row is not
run; "not measured" is a corner where the run gave no figure, and such a row
stands in the pending list of section 14.

.. results table begin

.. Generated by 'python3 -m rouleau.datasheet' from the sign-off run on commit d97628d, with benches osc and spur from signoff sim on the same commit; do not edit by hand.

============================  ============  ============  ============  ==========================  ============  =========
row                           typical       slow          fast          limit                       from          bench
============================  ============  ============  ============  ==========================  ============  =========
band_low                      1.597         0.9547        2.612         at most 2.8 GHz             schematic     osc
band_high                     5.147         3.753         6.708         at least 3.6 GHz            schematic     osc
band_overlap                  17.38         10.26         23.99         at least 3 %                schematic     osc
quadrature (stretch)          1.767         1.964         1.601         at most 3 ps                schematic     osc
hold_drift                    0.02585       0.01677       0.04642       at most 0.2 %               schematic     filter
reference_spur                -99.75        -89.01        -101.7        at most -35 dBc             schematic     spur
lock_time                     5.641         6.296         5.404         at most 10 us               model         model
bandwidth                     7.237         7.054         7.279         at least 6, at most 10 MHz  model         model
peaking                       0.841         0.6758        1.157         at most 1.5 dB              model         model
jitter                        1.43          1.637         1.109         at most 5 ps                model         model
jitter_stretch (stretch)      1.43          1.637         1.109         at most 4 ps                model         model
stability                     0.046         0.04471       0.04647       at most 1                   model         model
lock_typical                  7.873                                     at most 20 ps               schematic     loop
lock                          7.873         13.32         14.51         at most 20 ps               schematic     loop
lock_count                    0             0             0             at most 0                   schematic     loop
lock_sign                     0             0             0             at most 0                   schematic     loop
static_phase                  not measured  not measured  not measured  at most 10 ps               schematic     loop
power                         5.504                                     at most 20 mW               schematic     loop
phase_step_match              5.122         23.54         3.683         at most 20 %                both          loop
frequency_step_match          5.122         23.54         3.683         at most 20 %                both          loop
filter_max_current (stretch)  17.5          6.75          17            no limit (uA)               schematic     char
filter_min_pulse (stretch)    17962.7       31213         11457.7       no limit (ps)               schematic     char
filter_min_period (stretch)   34474.1       55295.8       21990.6       no limit (ps)               schematic     char
filter_symmetry (stretch)     0.002325      0.003218      0.002832      no limit (%)                schematic     char
filter_cm_symmetry (stretch)  0.06638       0.3594        0.001013      no limit (%)                schematic     char
logic_bench                   0                                         at most 0                   RTL           logic
logic_reset                   0                                         at most 0                   RTL           logic
setup_slack                   0.2074                                    at least 0 ns               routed logic  flow
hold_slack                    0.0231                                    at least 0 ns               routed logic  flow
route_violations              0                                         at most 0                   routed logic  flow
input_cm                      10.51         10.95         10.82         at most 30 mV               schematic     pump_cm
opamp_phase_margin            69.76         77.76         58.45         at least 60 deg             schematic     opamp_ac
filter_zt_magnitude           0.7029        1.545         0.5122        at most 3 %                 schematic     filter_ac
filter_zt_phase               1.607         3.481         0.8806        at most 5 deg               schematic     filter_ac
settle_lock                   13.93                                     at most 20 ps               schematic     loop
static_phase_matched          0.4433        0.7669        0.2179        at most 10 ps               schematic     loop
lockpoint_bandwidth           7.238         8.216         7.956         at least 6, at most 10 MHz  model         loop
lockpoint_peaking             0.841         0.6121        1.082         at most 1.5 dB              model         loop
wide_early                    1             1             1             at least 1                  schematic     pfd_tran
wide_late                     1             1             1             at least 1                  schematic     pfd_tran
wide_in_lock                  0             0             0             at most 0                   schematic     pfd_tran
wide_early_threshold          30            45            20            at least 20, at most 50 ps  schematic     pfd_tran
wide_late_threshold           25.01         40            20            at least 20, at most 50 ps  schematic     pfd_tran
divider_count                 0             0             0             at most 0                   schematic     divider
============================  ============  ============  ============  ==========================  ============  =========

.. results table end

That run ended SIGNOFF FAIL because benches osc and spur reached their
60-minute time-outs at typical and fast on the 8-core machine that ran it;
their rows above come from ``signoff sim signoff/pll.toml osc spur`` at each
corner on the same commit, run alone. Every bench's time-out has since been
doubled (design notes, section 31). The rows missed are opamp_phase_margin at
fast, phase_step_match and frequency_step_match at slow, and static_phase,
which bench loop does not print (section 14). The flow's rows stand in
column typical but are the worse of the flow's own slow and fast corners
(section 12). The jitter rows are estimates from device noise and simulated
sensitivities (section 8). The filter rows have no limit in the
specification; section 11 sets them beside the paper's.

6. Tuning curves
----------------

The ring's frequency against the differential control Vd is drawn below for
all 16 bands at each corner, from the oscillator bench's runs (schematic,
the runs named in the plot's title; ``make plots_from`` draws it from a
sign-off run's folders). Band 0 is the top curve. Each curve is run with the controls about
the common mode that the bias, the idle pump and the filter set at that Vd,
and with the spines and the loop's wire loads in place. The curves are far
from lines: the local gain at the lock points of 2.8, 3.2 and 3.6 GHz spans
1.04 to 2.33 GHz/V over the corners, and every loop figure takes the gain
read within 50 mV of its own lock point. The range, overlap and gain rows at
every corner are in section 5.

.. image:: plots/tuning.png

7. Lock transient
-----------------

The lock transient below is the whole transistor loop at typical, N = 8, from
calibrated frequency lock with a 100 ps phase error, for 40 reference cycles
(bench loop, schematic, drawn by ``make plots_from`` from the sign-off run
named in the plot's title). It shows the phase error at each reference edge
and the control Vd. Lock from reset, through the band search and the trim,
is run on the model at every corner and rate (row lock_time in section 5):
the transistor loop at 2.5 ns a cycle and 2 ps steps would take days of CPU
for the 5 to 7 us of a cold start.

.. image:: plots/lock.png

8. Phase noise and jitter
-------------------------

The jitter is an estimate from simulated sensitivities and device noise,
never the jitter of a transient: ngspice has no periodic noise analysis and
its devices are silent in transient. Bench model runs the budget at N = 8
(3.2 GHz) at the lock point of the model's cold start, at every corner:

* the ring's impulse sensitivity from 30 charge kicks of 3 fC on one phase,
  each a thirtieth of a period later in the cycle, in one transient of the
  ring bench's deck, fitted as a Fourier series of seven harmonics;
* .noise of one ring cell frozen at 16 points of its cycle, its white noise
  weighted by the sensitivity's square and its flicker noise by the
  sensitivity's mean over the cycle;
* .noise of the filter with its op-amp, bias and preset switches, loaded by
  the ring, at the lock point's control;
* .noise of the pump with UP and DN both on, as in the reset overlap,
  weighted by the overlap's share of the reference period;
* the PFD's UP and DN output stages and the divider's output driver, each
  held at its switching point, their noise integrated and divided by the
  slope of the edge in a transient.

Each source's phase noise is shaped by the fitted loop at the trimmed code
and the ring's local gain at the lock point, and integrated from 100 kHz to
200 MHz at 3.2 GHz. The shares are given in the following table, in ps rms
(model fitted to schematic runs; bench model in the sign-off run on commit
d97628d, doc/records/phase_noise-CORNER.txt).

==========================  ========  ========  ========
Source                      typical   slow      fast
==========================  ========  ========  ========
ring (device noise)         0.519     0.783     0.318
R3 (zero resistor)          1.113     1.133     0.919
R1, R2 and the 2 Mohm bias  0.627     0.757     0.441
op-amp                      0.286     0.341     0.216
pump                        0.236     0.266     0.201
divider                     0.066     0.123     0.038
PFD                         0.046     0.099     0.035
preset switches and bias    0.002     0.002     0.001
total (rms sum)             1.430     1.637     1.109
limit                       5         5         5
==========================  ========  ========  ========

The filter's resistors set most of the jitter: their noise reaches the ring's
control through the filter, inside the loop's bandwidth, where the ring's own
noise is suppressed. The worst corner is slow, at 1.64 ps against the 5 ps
limit and the 4 ps stretch row. The ring's sensitivity at slow was fitted
with a residual of 46 fs against under 1 fs at typical and fast, so its
share there carries more error than the others. The reference's own noise
is not included (section 13.3). The phase noise by source at slow, the
worst corner, is drawn below.

.. image:: plots/phase_noise.png

9. Loop stability
-----------------

The stability row takes the largest of three ratios of the fitted loop's
K tau2 to a discrete-time bound: Gardner's bound for a series R C filter
("Charge-Pump Phase-Lock Loops", its stability analysis), the bound of the
loop filter paper ("Design of loop-filter for GHz-range charge-pump PLL",
section II.2, equations 10 and 11), and the sampled loop with the third pole
and the op-amp's pole. The paper's equation 11 prints a = exp(-b / (f_i R2)),
whose exponent is not dimensionless. It is read as a = exp(-b / (f_i tau2)),
the decay of the third pole over one reference period, because with that
reading equation 10 is the z = -1 root of the sampled loop and tends to
Gardner's bound as b grows. The gain K is that of equation 8, since the K
printed in equation 9 is smaller by ((b - 1) / b)^2, about 5 % here.

The ratios at N = 8 are given in the following table (model, fitted to
schematic runs; typical from bench model on commit d7a7ccf, slow and fast
from the model's cold starts on the committed parameter files).

=======  =========  ========  ============  ===========
Corner   Gardner    paper     sampled       row
=======  =========  ========  ============  ===========
typical  0.0416     0.0090    0.0084        0.0416
slow     0.0447     0.0067    0.0173        0.0447
fast     0.0465     0.0154    0.0137        0.0465
=======  =========  ========  ============  ===========

Gardner's bound is the tightest at every corner and rate, by 2.6 to 4.6
times. The third pole (3.6 to 8.2 ns, longer than the 2.5 ns reference
period) spreads each proportional kick over more than a period, which
relaxes the two bounds that keep it. The row's figure at every corner is in
section 5.

10. Power
---------

The supply power in lock at 3.2 GHz is given by block in the following
table, in uW. Each block instance of the loop top was put on its own supply
branch of the whole transistor loop deck, with the loop locked at N = 8 and
the ring at 3.2 GHz within 300 ppm (make power on commit 49439da, schematic,
doc/records/power.txt). The blocks add up to the loop supply that row power
reads.

=========================  ========  ========  ========
Block                      typical   slow      fast
=========================  ========  ========  ========
ring                       2936      1659      5288
spine buffers (I and Q)    1466      1545      1375
phase dummy buffers        774       738       961
filter (op-amp)            220       230       232
bias                       77        68        95
pump                       15        16        18
PFD                        9         10        11
divider                    5         5         6
total                      5502      4271      7986
=========================  ========  ========  ========

The buffers' inputs count under the ring and the divider's clock input under
the spine buffers. The state at slow is band 0 at code 9, from the committed
parameter file; with band 1 at code 11, where the sign-off loop bench trims,
the total is 4463 uW (ring 1847 uW). The reference input and the controller
are not included.

11. Filter characterisation
---------------------------

Bench char characterises the filter, loaded by the ring on fst and slw, as
the loop filter paper defines its figures of merit ("Design of
loop-filter for GHz-range charge-pump PLL", section II.3). It drives ideal
current pulses, so that the search for the largest current can pass the
pump's 19.4 uA full scale and the pump's own mismatch stays out of the
symmetry. Every figure but the largest current uses 5 uA (code 8), within the
largest current at every corner. A pulse is followed, and a period settles,
when the output comes within 5 % of its full step (equations 2 to 4). The
common-mode error is the move of the outputs' common mode from its level
before the pulses, in % of vcm. The figures at every corner are the char
rows of section 5. The paper's figures are given beside them in the
following table, each with its conditions.

==========================  ========================  ==============================================
Figure                      this filter (typical)     paper (section IV.1, GaAs MESFET, simulated)
==========================  ========================  ==============================================
largest current, 0.5 % CM   17.5 uA                   0.495 mA, with C2 removed
shortest pulse width        18.0 ns                   about 1 ns
shortest pulse period       34.5 ns                   2 ns
symmetry, 120 UP, 120 DN    under 0.01 %              "hardly any difference"
CM error after 120 UP       0.066 %                   about 0.34 %
hold, 10 ns pulse, 50 us    0.0027 %                  0.59 % (fst), 0.71 % (slw)
==========================  ========================  ==============================================

The figures of this filter come from bench char on commit 2cd02b3
(schematic). The symmetry and hold runs follow the paper's conditions: 2 ns
pulses at 4 ns, and one 10 ns pulse read 100 ns and 50 us after it. The
shortest pulse and period are set by the C1 pole (2 C1 R2 = 5.76 ns at
typical), against the paper's 0.4 ns, so this filter does not follow a single
pulse at the reference period; the loop does not need it to, and its
transimpedance against H(s) is within the filter rows of section 5. At slow
the largest current, 6.75 uA, lies below the default code 16; it bounds the
current only with preset on, where the trim forces code 8. The paper's hold
figure differs from row hold_drift, which is the ring's frequency drift over
2 us after UP and DN fall at the ends of the locked control range (bench
filter).

12. Controller implementation
-----------------------------

The controller is placed and routed by the kit's stock OpenROAD flow
scripts on the ASAP7 RVT cells (bench flow, flow/pll_ctrl). Synthesis uses
the slow Liberty, and the flow times and repairs the slow and fast corners
together with a 5 % derate. The reference and feedback clocks are
constrained at 400 MHz, with fb_clk 50 ps behind ref_clk as in lock, and the
bus clock at 100 MHz. Every crossing ends in a synchroniser or a handshake
word and is bounded by a maximum delay of 500 ps (2500 ps for the words)
with its hold check removed, and the resets are false paths into their
synchronisers. The results are given in the following table (bench flow,
commit ecaaa1b, routed layout with the flow's extracted parasitics).

=====================  =====================================  ==========
Figure                 slow                                   fast
=====================  =====================================  ==========
setup slack            0.207 ns                               0.257 ns
hold slack             0.066 ns                               0.023 ns
routing violations     0
cells                  4351
cell area              539.6 um2
block                  36.3 x 36.3 um, 52 % of the core used
=====================  =====================================  ==========

.. image:: plots/pll_ctrl_routed.png

The planted layout fault drops the reference tick's synchroniser from the
crossing exceptions; the flow then runs to its end with a setup slack of
-0.215 ns at slow, and row setup_slack fails.

13. Integration notes
---------------------

13.1 Clock spines
~~~~~~~~~~~~~~~~~

Each clock buffer drives a 400 fF spine, and the divider takes the in-phase
spine. The spine load is part of every bench that reads the ring or the
divider, so a larger load changes the ring's frequency and the divider's
margin and needs those benches rerun. Every ring phase carries one buffer
input, so the quadrature error depends on the spine loads being equal.

13.2 Supply
~~~~~~~~~~~

The whole IP runs on one 0.7 V supply, and the ring runs on it with no
regulator, so supply noise moves the ring's frequency directly. The ring's
supply pushing at the 3.2 GHz lock point is given in the following table
(make pushing on commit ea4dc7d, schematic, doc/records/supply_pushing.txt):
two short runs of the oscillator bench's deck at the corner's supply +- 10 mV,
with the controls following the supply as the filter's output does. It is
four to five times the ring's control gain.

=======  ========  ====  =========  ===========  =======================
Corner   Supply    Band  Vd         Pushing      Controls held, pushing
=======  ========  ====  =========  ===========  =======================
typical  0.700 V   4     -40.0 mV   7.77 MHz/mV  8.01 MHz/mV
slow     0.665 V   0     -129.0 mV  6.96 MHz/mV  7.28 MHz/mV
fast     0.735 V   13    +12.5 mV   7.41 MHz/mV  7.72 MHz/mV
=======  ========  ====  =========  ===========  =======================

Supply noise reaches the output as the ring's own noise does: the loop
high-passes it. The flat supply-noise density, from 100 kHz to 200 MHz,
that adds as much jitter as the device noise of section 8, and the density
that with the device noise fills the 5 ps limit, are given in the following
table (doc/records/supply_noise.txt, ``python3 -m rouleau.pushing supply``
from the pushing above and the noise budget of the run named there).

=======  ===========  ============  ====================  ====================
Corner   Pushing      Device noise  Supply noise adding   Supply noise filling
                      jitter        the same jitter       the 5 ps limit
=======  ===========  ============  ====================  ====================
typical  7.77 MHz/mV  1.43 ps       6.2 nV/rtHz           20.6 nV/rtHz
slow     6.96 MHz/mV  1.64 ps       7.8 nV/rtHz           22.5 nV/rtHz
fast     7.41 MHz/mV  1.11 ps       5.4 nV/rtHz           23.8 nV/rtHz
=======  ===========  ============  ====================  ====================

The supply of the ring, and of the whole IP, should therefore be a quiet
analog supply, filtered or regulated off chip or by the chip team's own
regulator, with its noise from 100 kHz to 200 MHz below the first column.

13.3 Reference
~~~~~~~~~~~~~~

The reference must be a 400 MHz full-swing clock with real edges. Its own
phase noise passes the loop's low-pass response to the output multiplied by
N, and is not part of the jitter budget of section 8. When the reference
stops, the controller holds the pump within a fb cycle and keeps its codes,
and the frequency drifts by at most the hold drift of section 5 over 2 us.

13.4 Start-up sequence
~~~~~~~~~~~~~~~~~~~~~~

After reset the controller runs bias (120 reference cycles), the band search
(four windows of 148 cycles and a fifth on the other bracketing band), two
trim windows of 528 cycles, the division of the trim and acquisition, as set
out in the controller datasheet (section 3). Lock is reported after 256
reference cycles with no wide pulse and exact counts. The model gives lock
within 20 ps of phase error in at most the lock time of section 5 at every
corner and rate. A write to RATE relocks from the band search.

The band and pump code are chosen at the junction temperature of the
calibration. A large temperature change after lock, such as -40 C to 125 C at
fast, takes the ring beyond the kept band's reach: at 125 C, with Vd at
+0.6 V, beyond the filter's swing, band 13 (kept for N = 8, 3.2 GHz) runs at
2.90 GHz and band 10 (kept for N = 9, 3.6 GHz) at 3.24 GHz (signoff sim of
bench ``ring_tran`` at fast and 125 C, schematic, commit 16fa089). ``locked``
then falls, and 4 us later the band search and trim run again (controller
datasheet, section 4), so the clock is not locked for those 4 us and about one
lock time more. A restart through CONTROL recalibrates at a time the chip
chooses.

14. Open items
--------------

Every row, block and fault of the specification not met or not built yet
stands in ``signoff/pending`` with its reason and best figure, and CI prints
that list. The figures not met are:

* the op-amp's phase margin in the filter at fast, 58.5 deg against 60 deg
  (row opamp_phase_margin), and 58.6 deg at two crossings of the corner
  ranges;
* static phase under threshold offsets, up to 30 ps against 10 ps at
  every corner over ten seeds (row static_phase), from the pump's net
  charge under offsets and the op-amp's common-mode range at fast; the
  matched design reads under 1 ps;
* the model against the transistors at slow, 23.5 % against 20 % on the
  phase step (rows phase_step_match and frequency_step_match);
* with the wire loads doubled, the PFD fit of benches model and loop at
  slow and the PFD's thresholds at fast.

Not built yet: the spur read in the loop bench's locked runs over the mismatch
seeds, which row reference_spur now names (the spur of section 5 is bench
spur's); the spread-spectrum mode and the duty-cycle corrector, left to later
work by the specification; several of the design review's runs (DR-1, DR-4,
DR-6, DR-7, DR-8 and DR-25 in full); the runs and repairs that the review of
the landed design asks (DR-33 to DR-52), each in signoff/pending; and
extracted layout of the analog blocks, so every transistor figure is from
schematic netlists.
