.. ============================================================================
.. notes.rst: design failures met on the way, with cause and fix
.. ============================================================================

Design notes
============

Each entry is a failure met while the first transistor loop was built: what
was seen, its cause and the fix. Figures are from schematic runs at the corner
named, made with ``signoff sim signoff/pll.toml BENCH --corner CORNER``.

1. Bias and pump
----------------

1.1 Bias operating point failed at fast
   A start-up stack node floated between two off PMOS devices, and at -40 C
   the leakage could not define it, so the operating point did not converge.
   The start-up was replaced by an inverter that senses the core's NMOS gate
   and a kick path gated by ``en``, which has no stacked node.

1.2 Pump operating point failed at fast
   The series PMOS node of the NOR2 floated when both inputs were high. An
   NMOS (``Nnmid``) now pulls that node low while input a is high.

1.3 vcm floated with en low
   With the vcm divider switched by ``en``, vcm floated when the cell was off
   and the operating point failed. The divider is now always on (58 uA at
   typical).

1.4 PMOS sources ran 3 % above the NMOS sinks
   The PMOS-reference mirror saw a larger drain voltage than its copies, so
   about 0.6 uA was dumped into vcm. A 12.6 k resistor (``Rpmir``) in that
   mirror's drain equalises the drain voltages.

1.5 Switch drop of 83 mV
   lvt switches of two fins dropped 83 mV, eating the source headroom. The
   switches are slvt now; at code 31 at slow the PMOS source margin was then
   35 mV, so the PMOS switches were raised to 16 fins (72 mV margin).

1.6 Settling read as 280 ns
   Trap integration left about 2 % step-to-step ripple on the supply ammeter,
   so the bias bench read a settling time of 280 ns. The bench now reads
   settling through a 50 ps filter and averages the final values (14.8 ns at
   typical).

1.7 Time step too small on ideal edges
   An ideal 20 ps ``en`` edge with time steps above 1 ps can stop a transient
   with "Timestep too small", and still does once at slow; a bare kit inverter
   driven by an ideal edge at fast does the same. Benches drive ``en`` through
   kit inverters and keep the step at 1 ps or less, which has always passed.

2. Ring and clock buffer
------------------------

2.1 Band 0 at 2.4 GHz
   In the first cut the narrow starving devices limited the current, so the
   fastest band ran at only 2.4 GHz at typical. The starving devices were
   widened and fixed bypass devices were added beside them.

2.2 Heavy starving
   Without a bypass the ring was starved hard: the frequency rose 60 % from
   Vd = 0 to +0.3 V, and at -0.3 V the ring did not start within 4 ns. Bypass
   devices with their gates at the rails now carry a fixed share of the
   current, which sets the tuning near 24 % a band at typical.

2.3 Start-up kick
   The DC operating point of the ring is balanced, so it left it only on
   numerical noise (about 0.5 ns). A 0.1 V initial condition on one starved
   rail made the operating point fail in 41 of 48 fast-corner runs; the kick
   is now 20 mV.

2.4 Measures inside the control block
   ``.meas avg`` with trig and targ is rejected by ngspice, and ``.meas``
   results are not visible inside ``.control``. Every figure of the ring bench
   is measured with ``meas`` inside the control block.

2.5 Dummy buffers
   The sign-off tool keeps only the subcircuits that a listed cell reaches, so
   a separate dummy subcircuit was dropped and the run stopped on an unknown
   subcircuit. The dummies are full clock buffers with 3 fF stubs.

2.6 Short runs at slow
   A 6 ns transient missed the last edges of bands 12 to 15 at slow. The stop
   time now grows with the band (2.6 ns plus 0.33 ns a band), and the window on
   edges 2 to 7 agrees with a long run within 0.1 %.

2.7 Partial swings at start-up
   The I/Q delay and edge times counted from start-up caught partial spine
   swings at slow. They are now measured after a settled edge.

2.8 Kvco too high
   With 512-fin starving devices Kvco was 1.47 GHz/V at typical; 384 fins
   bring it to 1.25 to 1.32 GHz/V near 3.2 GHz.

3. Op-amp and filter
--------------------

3.1 Op-amp operating point at fast
   The op-amp bench failed its DC operating point at fast (gmin and source
   stepping both failed) from a balanced, singular start. The op-amp benches
   give nodesets on vbn and the op-amp's ports.

3.2 Bandwidth at slow
   The first op-amp (0.36 pF Miller capacitor, 88-fin pair) reached only
   452 MHz at slow, a 5.0 deg phase error of the filter at 20 MHz: the pair's
   gm/Id falls about 30 % at 125 C while the capacitor grows with cscale. A
   0.15 pF capacitor with a 1.5 k zero resistor and a 128-fin pair give
   1.04 GHz and 3.1 deg at slow.

3.3 Long devices in the first stage
   l = 40n on the input pair and its loads pulled the first stage's common
   mode down and pushed the pair towards triode at slow (39 dB, 39 deg). The
   first stage is back at l = 20n; only the output stage keeps l = 40n.

3.4 Preset switch resistance
   An 8-fin preset switch added about 1 k to R3 while preset is on, a 7 %
   error in the trim's Vd = 2 Icp R3. The switches are 64-fin lvt
   transmission gates (125 ohm); the trim error is -0.8 to +0.25 %.

3.5 Preset bench operating point
   With the bias on at t = 0 and the pump present, the preset bench found no
   operating point at typical, and with the bias off none at fast. The bench
   starts from a supply ramp with uic.

3.6 Window of the swept measure
   The swept maximum stopped at 19.1 MHz; the 20 MHz point is read on its own
   and the larger error kept.

4. PFD and divider
------------------

4.1 Operating point of the flops
   At reltol = 1e-4 the DC operating point failed: nodes inside the flops
   and latches float at DC, and the BSIM-CMG models cannot resolve them.
   Reset devices now hold the divider flops' outputs and inner nodes, the
   PFD's phase-test flop is static, and both block benches start with uic.
   The divider still leaves nodes without a DC path while its clock is
   static; the whole loop is treated in 5.3.

4.2 UP and DN widths differed by 2.3 ps
   The reference input drove the phase-test delay line while the feedback
   input had no matching load. A matching dummy stage now loads the feedback
   side; UP and DN agree within 0.1 ps at dt = 0.
   Since the phase test samples on both edges (note 6.1), the feedback side
   drives its own sample line, which replaces the dummy stage.

4.3 Swallowed UP pulses
   A shorter reset path ended the reset before the larger output stage had
   switched. The reset path has three delay stages.

4.4 Skew of up and upb
   up/upb skew reached 7.9 ps at slow because the inverter side of the
   split path was weaker than the pass-gate side. The split path is 2 fins
   and the output drivers 8 fins; the worst skew is 3.8 ps at slow.

4.5 wide at dt = 0
   The phase test read 1 in lock because its sample fell before the UP/DN
   overlap had ended. The sample line was re-timed; wide now rises once the
   feedback edge lags by more than about one reset delay.

5. Whole loop
-------------

5.1 Kit cell port order
   The kit's SPICE netlists (the .sp files, which carry the layout
   parasitics) order an inverter's ports as VSS VDD A Y, unlike its CDL, so
   the first reference driver was wired backwards and stayed static. Every
   bench now wires kit cells by the .sp order.

5.2 XSPICE bridges beside kit inverters
   In the behavioural development loop, kit inverters driving an XSPICE
   analog-to-digital bridge stopped the transient with "Timestep too small"
   at each reference edge. The development loop takes its reference straight
   from a pulse source; the transistor loop has no XSPICE element.

5.3 Operating point of the whole loop
   The whole loop did not reach an operating point: gmin and source stepping
   and the transient fallback all failed. The cause is the divider's TSPC
   flops, whose dynamic nodes have no DC path while the clock is static; one
   TSPC flop with its clock low fails alone.
   A start with uic avoided the operating point but left the bias, the
   op-amp and the control to settle for tens of nanoseconds, with the ring
   drifting 3.7 % in 30 ns. The loop bench now gives every node a 1 G shunt
   (``.option rshunt=1e9``), which draws under 1 nA a node; the operating
   point then converges by gmin stepping, and the free-running ring holds
   within 0.03 % over 20 ns.

5.4 Calibration overshoot
   The loop bench moves the control until the ring, running free inside the
   loop, sits at 3.2 GHz. Its first version stepped with the oscillator
   bench's Kvco (1.29 GHz/V at typical), but the ring inside the loop moved
   1.85 GHz/V, so each step overshot and four runs left 840 ppm. Later steps
   now use the gain seen between the last two runs, and the third run lands
   within 50 ppm (-23 ppm at typical). The gap between the two gains is not
   explained yet; the ring inside the loop carries the real divider and the
   op-amp's output ripple instead of ideal sources.

5.5 Run time of the whole transistor loop
   In the sign-off run of ``make test`` on commit 67fe341 (schematic), the
   loop bench's 202 ns closed-loop run took 202,626 time steps and 877 s of
   CPU at typical, 202,963 steps and 837 s at slow, and 206,665 steps and
   910 s at fast, about 4.3 ms a step at a 1 ps maximum step. Those times
   came from the faster ngspice build of the design machines. CI runs the
   stock ngspice 45, which took 3.6 times as long on the ring bench at
   typical (28.7 s against 7.9 s), so the loop bench passed its 60-minute
   limit in CI and the sign-off run failed.

   Two changes cut the bench to about a third. The closed-loop run is 40
   reference cycles, not 80: the error falls below 20 ps after 10 cycles at
   every corner. The last 20 cycles of a 40-cycle run still hold the
   undershoot, so the lock figure grows: in the 80-cycle run on 67fe341 at
   slow, cycles 21 to 40 reached 14.0 ps, against 9.7 ps over its last 20.
   The free runs are 6 ns, not 12 ns, with the frequency read over their last
   3.5 ns (11 ring periods). The step limit is 2 ps, with 50 aF from every
   node to ground (ngspice's cshunt). Steps above 1 ps had stopped with
   "Timestep too small" at the fast stack nodes of the PFD and the divider
   and inside the kit's reference inverters, whose extracted nodes carry only
   attofarads. In free runs of the loop deck at typical, run by hand with the
   design machine's ngspice (schematic), a 12 ns run with cshunt took 6,972
   steps and 31 s against 12,062 steps and 59 s, and the ring ran 0.14 %
   slower (3.19546 GHz against 3.19992 GHz), which the calibration absorbs.
   In ``make loop CORNER=typical`` with the same ngspice, before the PFD
   change of note 6.1 (schematic), the 40-cycle run took 59,000 steps and 266
   s, and its phase error followed the earlier 1 ps run within 1.9 ps cycle
   by cycle (4.8 ps over the last 20 cycles, against 6.6 ps over the same
   cycles before).

   In the sign-off run on commit 54d5790 with the stock ngspice, the
   closed-loop run took 59,009 steps and 1428 s of CPU at typical, 53,485
   steps and 1267 s at slow, and 65,400 steps and 1733 s at fast, and the
   whole bench 1894 s, 1550 s and 2404 s, with every bench and corner side by
   side on 8 cores. The fast corner is still over 30 minutes.

5.8 Operating point with the wiring load
   With 50 aF on every node, the loop's operating point at fast failed in
   CI: dynamic and true gmin stepping, source stepping and the transient
   fallback all stopped, with singular-matrix warnings at device-internal
   nodes of the divider and the PFD. The same deck without the load
   converged, but not for every control voltage at fast. Each loop run now
   starts with a 1 ps run without the load, whose first point is given to
   the loaded run as a node set on every circuit node; that start run takes
   the node sets of the run before it, and only the first start of a corner
   is cold.

5.9 A second DC state at the closed-loop start
   With the node sets carried from the free runs, whose PFD was disabled,
   the closed-loop run (PFD enabled) fell back to gmin stepping and settled
   in another DC state of the ring and the PFD's latches. Its first phase
   error read -74 ps instead of +100 ps at typical. The PFD enable is now
   raised at 20 ps, through kit inverters, in the closed-loop run, so that
   every run of a corner starts from the same operating point, and the
   first reference edge comes no sooner than 100 ps.

6. Second reading of the plan
-----------------------------

6.1 Wide missed every early feedback edge
   The phase test sampled ``late`` (UP or DN high) only at the reference edge
   delayed by about twice the reset delay. An early feedback edge has been
   reset by then, so ``pfd_tran`` at dt = -100 ps read wide = 0. A second
   sample line and static flop on the feedback edge are ORed into wide.
   Copying the seven-stage reference line would have cost 46 devices, so
   both lines are five stages of 62 nm, which keep the threshold within
   about 2 ps of the old line; the phase test grew from 56 to 86 devices.
   At typical the UP and DN widths moved by under 0.2 ps and the skew stayed
   at 2.49 ps.

6.2 Common-mode bench start and read-out
   After ``alterparam`` and ``reset``, the operating point of the third run
   of ``pump_cm``, started from .ic on the op-amp inputs, failed every
   stepping method. The bench now holds the inputs at the level under test
   through switches that open at 0.2 ns, and changes that level with
   ``alter``. Its drift first read exactly zero, since a measure in a
   .control block keeps seven digits and two values near 10 mV cancelled;
   the step on C2 is now read against its start value. Figures from one run
   are carried to the next in ``set`` variables, since vectors of an earlier
   run are gone after the next one.

6.3 Divider bench run time
   The first divider count bench ran every case from reset with four judged
   cycles each, 284 s of CPU at slow on the design machine's ngspice and
   about 17 minutes on CI's stock build. The cases at the band search's
   highest frequency are now the steady cycles of the nsel-change run, which
   already runs there, and each case judges two cycles; slow takes 252 s on
   the stock build.

6.4 Parameter sweeps start together
   ``signoff sim --at`` with several values starts every point at once, eight
   ngspice processes for eight values. Sweeps while designing are run with
   ``-j 2``.

7. Op-amp under the ring's load
-------------------------------

The op-amp and filter benches loaded each op-amp output with 50 fF, while the
ring puts 8 x 384 fins of l = 40n gate on each of fst and slw. Bench
``ring_cap`` measures that load in an AC run at the ring's balanced operating
point, with Vd = 0, the band inputs tied through 1 ohm and 1 G as in the loop
and the probe at 500 MHz. The capacitance at each corner is given below
(``ring_cap``, commit 4b2ac9d, schematic).

========  =========  =========  ==================================
corner    fst (fF)   slw (fF)   band 0 and 15 against band 4 (%)
========  =========  =========  ==================================
typical   246.9      261.5      0.0003
slow      195.7      221.3      0.0008
fast      331.7      329.2      0.0001
========  =========  =========  ==================================

In a scratch run of an earlier form of the same deck at typical and slow on
commit ce739a9, the capacitance moved by less than 0.01 % from 10 MHz to
1 GHz. Because the band changes it so little, ``opamp_ac`` and ``filter_ac``
place the ring itself on fst and slw at band 4, with its band inputs tied as
in the loop, so the load follows the corner with nothing typed in. In the
operating point of every corner the eight phases of each judged ring agree
within 1 uV (``ring_spread_mv``), which is the balanced point. The
capacitance while the ring switches has not been measured.

7.1 Operating point at fast with the rings in place
   With rings in place of the capacitors, ``opamp_ac`` and ``filter_ac``
   found no operating point at fast: Newton, gmin and source stepping and the
   transient fallback all failed. The op-amp alone had already needed source
   stepping there. ``opamp_ac`` now gives node sets on the op-amps' inner
   nodes and converges at once at every corner. ``filter_ac`` gives node sets
   on the ring phases and converges by gmin stepping. Node sets on the ring
   phases in ``opamp_ac`` forced gmin stepping at typical (9 s of CPU against
   1 s), so that bench has none.

7.2 Phase margin at fast
   With the ring as load, the op-amp's loop in the filter read a phase margin
   of 60.8, 65.9 and 53.7 deg at typical, slow and fast (``opamp_ac``,
   commit 4b2ac9d, schematic), against 87.0, 83.1 and 86.7 deg with 50 fF
   (commit ce739a9). The ring's gates pull the second pole down towards the
   loop's crossover, and at fast the load is largest and the crossover
   highest. The zero resistors Rzp and Rzn were raised from 1.5 k to 2.5 k,
   which places the left-half-plane zero near the second pole. No current
   changed, so the op-amp's power is the same (223.2 uW at typical). In a
   scratch copy of the bench at fast with the op-amp of commit b7beb5b and
   165 fF more on each output of the loop-gain op-amp, half the ring's AC
   load again, the margin read 63 deg (schematic).

   The figures after the change are given below (``opamp_ac`` and
   ``filter_ac``, commit 2fb9bbe, schematic).

   ================================  =======  =======  =======
   figure                            typical  slow     fast
   ================================  =======  =======  =======
   phase margin in the filter (deg)  80.4     84.3     71.0
   loop crossover (MHz)              530.5    308.4    725.2
   unity-gain bandwidth (MHz)        1461     862      1789
   DC gain (dB)                      51.5     42.8     55.3
   error against H(s) (%)            0.70     1.54     0.51
   error against H(s) (deg)          1.60     3.47     0.87
   ================================  =======  =======  =======

   The loop moved little. At typical the whole transistor loop locked to
   4.54 ps with no count or sign error at 5.49 mW (``loop``, typical,
   commit 2fb9bbe, schematic). The settled input common mode at fast read
   10.69 mV against 10.72 mV (``pump_cm``, commits 2fb9bbe and ce739a9), and
   the summing nodes' largest deviation in the preset bench at typical
   81.06 mV against 81.04 mV (``filter_preset``, same commits). Those two
   benches still load fst and slw with 50 fF.

   The plan's 400 MHz is the op-amp's own unity-gain bandwidth at slow. The
   loop in the filter crosses at about a third of it because of the noise gain of
   3.1, and it needs to cross above 100 MHz only.

8. PFD thresholds and divider reach
-----------------------------------

8.1 The wide threshold was left open
   ``pfd_tran`` tested wide only with the feedback edge 100 ps early, 100 ps
   late and aligned, so any threshold from 1 to 99 ps passed. The bench now
   sweeps the offset in 5 ps steps in one transient with a 1 ns reference
   period. The feedback edge walks one step a cycle from aligned to 100 ps
   late, then from aligned again to 100 ps early (two trains of 21 pulses in
   series). The PFD drives the loop's pump and bias, and ``rouleau.pfd``
   reads wide half a period after each reference edge. Wide settled within
   177 ps of the reference edge at slow and 105 ps at fast (commit b223a83,
   schematic), so the read is clear of both the cycle's own samples and the
   next cycle's. The bench prints the least offset on each side at which
   wide rises, and stops with an error if wide drops again at a larger
   offset.

   At the old 0.5 ps step limit the 42-cycle sweep took 228 s of CPU at
   typical. The limit is now 1 ps, which took 119 s and lengthened the UP
   width by 0.09 ps (37.67 against 37.59 ps), with the same thresholds
   (deck of commit b223a83 with ``--at maxstep``, schematic, with 5 fF
   output loads).

8.2 The threshold depends on the sweep direction
   A first sweep walked once from 100 ps early to 100 ps late (``pfd_tran``,
   typical, commit 1b2c5fe, schematic) and read 35 ps early and 40 ps late.
   The same deck walked the other way (``--at direction=-1``, commit
   a2d8a0d) read 40 ps early and 35 ps late. Wide thus holds a few ps of
   hysteresis, under two steps. At 35 ps early it stayed raised when the
   cycle before was flagged and stayed low when it was not. Each side is now swept outward from an aligned
   cycle, as a loop leaving lock meets it, and the figures are the rising
   thresholds. At fast the one-way sweep read 30 ps on both sides (commit
   1b2c5fe), so the hysteresis there is under one step.

8.3 A threshold of 55 ps at slow
   The outward sweeps on commit b223a83 (schematic, 5 fF output loads) read
   40 ps at typical, 30 ps at fast and 55 ps at slow on both sides, above
   the 50 ps bound at slow. The threshold is the sample line's delay less
   the time at which UP or DN ends, and the 62 nm stages of the sample
   lines slow down more from fast to slow than the reset path (the
   threshold grew 1.8 times from fast to slow, the reset delay 1.55 times).
   Scratch runs of the same deck with 56 nm stages read 20 ps at fast and
   35 ps at slow, and with 59 nm 25 ps and 45 ps. The stages are now 59 nm,
   and the UP and DN widths did not move (48.11 ps at slow). The sweep
   moves in 5 ps steps, so each true threshold lies up to 5 ps below its
   figure. Sweeps in 1 ps steps (``--at span --at step``, commit 53af584,
   schematic, pump as load) raised wide first at 43 ps early and 42 ps late
   at slow, and at 23 ps early and 22 ps late at fast, so fast has the
   least margin, 2 ps above its bound.

   The rising thresholds with 59 nm stages and the pump as load (note 8.4)
   are given in the table below, from ``pfd_tran`` on the schematic. CPU
   is the time of the whole run.

   =========  ===============  ==============  ========  =====  =======
   corner     early threshold  late threshold  UP width  CPU    commit
   =========  ===============  ==============  ========  =====  =======
   typical    30 ps            30 ps           39.69 ps  208 s  2218292
   slow       45 ps            45 ps           51.93 ps  166 s  2218292
   fast       25 ps            25 ps           32.21 ps  169 s  2218292
   =========  ===============  ==============  ========  =====  =======

8.4 UP and DN overlap with the pump as load
   The bench had loaded each PFD output with 5 fF. With the loop's pump and
   bias in their place (code 16, outputs to vcm through R1), the UP and DN
   overlap read 51.9 ps at slow and 32.2 ps at fast (commit 2218292,
   schematic), against 48.1 and 31.1 ps with the capacitors (commits
   4bb03e2 and 8d6cad0). At slow it read the same in the first cycle,
   before the bias settles, as in the 22nd. Slow is 1.9 ps above the
   plan's 30 to 50 ps window, and this is not mended. The first stage of
   the reset path is a weak control, since 42 nm in place of 44 nm moved
   the overlap 0.7 ps at slow and 0.5 ps at fast (scratch runs of the same
   deck). The window's ratio of 1.67 is barely wider than the overlap's own
   spread of 1.61 from fast to slow, so a shorter reset path would leave
   fast within 1 ps of 30 ps. The wide thresholds did not move with the
   load.

8.5 The first sweep ran twice
   The log of the first sweep deck showed the whole transient run twice.
   Batch ngspice runs a deck's analyses again after its control block when
   the deck holds ``.meas`` lines, and the sweep deck had both. Its control
   block now ends in ``quit``. The ring bench and the divider's count runs
   hold no ``.meas`` line and run once.

8.6 Ring operating point at the top of the swing
   At fast, band 0 with Vd = +0.534 V (the op-amp's swing ends, 0.630 and
   0.097 V), the ring bench's operating point failed with "Timestep too
   small" (``divider``, fast, commit 1b2c5fe, schematic). Scratch runs of
   the same deck converged with a start-up kick of 10 or 30 mV in place of
   20 mV, at 7.0578 and 7.0577 GHz. The kick is now a parameter of the ring
   bench, and the divider bench tries 20, 10 and 30 mV in turn, failing if
   all three fail. ngspice can exit with status 1 on this failure, so the
   bench searches the run's log for it as well as the error.

8.7 Divider reach
   The divider bench clocked the divider at most 5 % above band 0 at
   Vd = 0, while the ring runs 14 to 20 % faster at the top of the
   op-amp's swing (against band 0 at Vd = 0 in the sign-off run on commit
   54d5790). The bench now reads the swing ends from the op-amp
   bench's operating point at the corner (outputs held at vdd - 0.1 V and
   0.1 V), runs the ring bench in band 0 at that Vd, and clocks the nsel
   change run at 1.1 times that frequency. The clock passes through two
   kit inverters and a clock buffer driving a 400 fF spine, with the
   divider on the spine as in the loop. The divider counted exactly at
   every corner, so it is unchanged.

   The reach at each corner is given in the table below, from ``divider`` on
   the schematic. Vd is the difference of the op-amp's swing ends, and CPU
   is the bench's own figure.

   =========  =======  =========  =========  ===========  =====  =======
   corner     Vd       ring top   reach      count error  CPU    commit
   =========  =======  =========  =========  ===========  =====  =======
   typical    0.498 V  5.409 GHz  5.950 GHz  0            86 s   cea12bc
   slow       0.458 V  3.920 GHz  4.312 GHz  0            107 s  cea12bc
   fast       0.534 V  7.058 GHz  7.764 GHz  0            81 s   f25ef3d
   =========  =======  =========  =========  ===========  =====  =======

8.8 The filter swings past the op-amp's rated ends
   The op-amp's rated swing ends (vdd - 0.1 V and 0.1 V) are not where the
   control stops. Driven by a held pump current with the ring on fst and
   slw, the filter rails at Vd = 0.667, 0.615 and 0.710 V at typical, slow
   and fast (``model``, commit 616b72e, schematic), where band 0 runs at
   5.533, 4.014 and 7.191 GHz. The reach of 8.7 was therefore only 7 to 8 %
   above the ring's true top. The divider bench now takes the top of the
   swing from the same railed filter, so the reach is 1.1 times band 0 at
   the rail, and the divider still counted exactly at every corner, as
   given below (``divider``, commit aa53e0c, schematic).

   =========  =======  =========  =========  ===========  =====
   corner     Vd       ring top   reach      count error  CPU
   =========  =======  =========  =========  ===========  =====
   typical    0.667 V  5.533 GHz  6.087 GHz  0            99 s
   slow       0.615 V  4.013 GHz  4.415 GHz  0            111 s
   fast       0.710 V  7.191 GHz  7.910 GHz  0            86 s
   =========  =======  =========  =========  ===========  =====

9. The ring's local gain
------------------------

9.1 A quadratic over +-0.3 V misread the gain
   The oscillator bench fitted a quadratic through each band's runs at Vd =
   -0.3, 0 and +0.3 V and read the gain and the control for 3.2 GHz from it.
   At typical it put 3.2 GHz in band 4 at -68.0 mV with 1.29 GHz/V, while the
   ring inside the loop moved 1.84 GHz/V (note 5.4). Band 4 rises about
   0.9 GHz/V from -0.3 to -0.12 V and about 1.8 GHz/V from -0.1 V to 0 V
   (loop on commit 700b2c1, typical, fitting runs), and three runs cannot
   place that knee.

   The bench now takes, for each rate, the band that the band search keeps
   (the one whose control for the rate lies nearest 0 V in the three runs)
   and runs it at five controls 25 mV apart around that control. When the
   control read from these runs lies more than 12.5 mV from their centre, the
   runs are repeated around it, and an earlier run within 12.5 mV of a wanted
   control stands for it. The control is read from a shape-preserving cubic
   through every run of the band, and the gain is the least-squares slope of
   the runs within 50 mV of that control. A band whose three-run control lies
   within 30 mV of the nearest one is refined as well, because the three-run
   reading was up to 48 mV out (band 15 at fast). The loop bench's
   calibration starts from the same reading.

   The table below gives the three readings at 3.2 GHz. The quadratic comes
   from osc on commit ce739a9 (the same figures as on 54d5790), the local
   runs from osc on commit 0a2e67d, and the in-loop gain from the free runs
   of the sign-off run on commit 34e025e, taken against the control averaged
   over each free run. All are schematic runs.

   ======= ==== ============ ============ ============ ============ ========
   corner  band quadratic Vd quadratic    local Vd     local gain   in loop
                (mV)         (GHz/V)      (mV)         (GHz/V)      (GHz/V)
   ======= ==== ============ ============ ============ ============ ========
   typical    4        -68.0         1.29        -49.5         1.83     1.84
   slow       1       +154.9         1.07       +138.2         1.08     1.07
   fast      13        +16.3         1.40        +10.9         2.09     2.09
   ======= ==== ============ ============ ============ ============ ========

   The first two free runs of loop on commit 0a2e67d read 1.84 GHz/V at
   typical and 1.08 GHz/V at slow, against the averaged control. At fast the
   calibration's only step was 0.25 mV, too small to read a gain from.

9.2 Agreement at slow
   At slow the quadratic and the local runs gave nearly the same gain (1.07
   and 1.08 GHz/V), because the lock point lies at +138 mV in band 1, above
   the knee, where the band is close to straight. The quadratic's control was
   still 17 mV high.

9.3 Gain at each rate
   The loop locks at a different control at each rate, so the bench prints
   the local gain at each rate's lock point and the least and largest of the
   three. The table below is from osc on commit 0a2e67d (schematic).

   ======= ======== ==== ======== ============
   corner  rate     band Vd       local gain
           (GHz)         (mV)     (GHz/V)
   ======= ======== ==== ======== ============
   typical 2.8         6    -39.4         1.60
   typical 3.2         4    -49.5         1.83
   typical 3.6         3    +25.8         1.91
   slow    2.8         2    +88.9         1.06
   slow    3.2         1   +138.2         1.08
   slow    3.6         0   +117.8         1.25
   fast    2.8        15    -83.8         1.72
   fast    3.2        13    +10.9         2.09
   fast    3.6        10    +15.6         2.33
   ======= ======== ==== ======== ============

   Over the three corners and rates the gain spans 1.06 to 2.33 GHz/V, a
   ratio of 2.2. The architecture plan (section 2) expects a spread of up to
   two, which the trim absorbs.

9.4 The ring inside the loop runs slow at slow
   The first free run at slow, at the bench's control of +138.2 mV, read
   3.18598 GHz, 4,381 ppm below 3.2 GHz (loop on commit 0a2e67d, slow). Two
   causes were found in the runs. The control fell 3.3 mV during the free run
   as the filter left its initial state, to +134.9 mV averaged over the
   measuring window, which accounts for about 1,130 ppm. The 50 aF that the
   loop bench puts on every node (note 5.5) slows the ring by 1,770 ppm at
   that control: the ring bench deck at slow, band 1, +134.9 mV, read
   3.19641 GHz bare and 3.19074 GHz with the same cshunt (run by hand on the
   netlist of osc on commit 0a2e67d). The remaining 1,490 ppm is not traced.
   The ring inside the loop drives the real divider, and its control ports
   are driven by the op-amp instead of ideal sources.

   No fix was needed, because the calibration measures the ring inside the
   loop. It reached -2.3 ppm on the third free run, and the gain seen between
   the free runs agrees with the bench's local gain within 1 %. At typical
   the first free run read 3.19510 GHz (-1,532 ppm) at the bench's control.
   The ring bench deck, run by hand at that run's averaged control of
   -49.2 mV, read 3.19789 GHz bare and 3.19400 GHz with the cshunt, so the
   cshunt covers the offset there. The calibration needed two free runs at
   typical, and two at fast, where the first read +160 ppm.

9.5 Wobble between close runs
   In band 4 at typical, runs 6.4 mV apart read 2.29 GHz/V between them,
   against 1.7 to 1.85 GHz/V over the neighbouring steps of 19 mV (loop on
   commit 700b2c1, typical, fitting runs). The five local runs of that band
   in osc on commit 0a2e67d lie 1.3 MHz rms about a quadratic through them,
   against 0.3 MHz or less in the other kept bands at typical and slow. The
   ring bench reads the frequency over five cycles after start-up, which its
   deck holds within 0.1 % of a long run, so the wobble may be the reading
   rather than the ring. It was not run longer to find out. The gain is
   therefore the least-squares slope over the whole span, never the slope
   between two neighbours.

   The first version let an earlier run stand for a wanted control only
   within 6.25 mV, so after each recentre it reran points 6.4 mV from runs it
   already had. That cost four or five ring runs an operating point (17
   fitting runs at typical in loop on commit 700b2c1, 13 on commit 0a2e67d).
   The limit is now half the 25 mV step.

9.6 Run time
   The extra runs raise the oscillator bench's CPU time. The table below
   gives the CPU time of each corner run (osc_cpu_s), with the three corners
   run side by side on a machine shared with other jobs.

   ======= =============== ===============
   corner  osc on ce739a9  osc on 0a2e67d
           (s)             (s)
   ======= =============== ===============
   typical             529             670
   slow                483             601
   fast                623             916
   ======= =============== ===============

   The local runs add 14 to 18 ring runs to the 48 of the band table. Bands
   13 to 15 at fast need the longest runs, since the ring bench's stop time
   grows with the band.

10. Control logic
-----------------

The entries below come from bench ``logic`` (model) and its first drafts,
run with the model and its provisional parameter files as they stood before
they were merged. The commit named is the one that holds the fix.

10.1 fb domain never reset
   The fb flops reset asynchronously from ``rst_n``, but fb has no clock
   while the divider is held in reset, and a bench that declares ``rst_n`` low
   at time zero gives no reset edge. The fb count stayed unknown and the first
   search window read x. The fb domain now takes the reference domain's
   synchronised reset, which falls at the first reference edge.

10.2 Preparation deadlock after a reference stop
   A 1 us stop in acquisition left the controller in preparation for good
   (fixed in commit c6df6cf). Preparation reset the divider while the
   watchdog's loss flag was still set, the fb domain needs its own clock to
   clear that flag, and preparation waited for it. The divider is never reset
   while a loss flag is pending.

10.3 locked high through a reference stop
   With the reference stopped the reference domain has no clock, so
   ``locked`` stayed high for the whole stop although ``hold`` had risen.
   ``locked`` is now also cleared by the fb flags, as ``hold`` is set by
   them (commit c6df6cf).

10.4 APB writes hung while the loop was in reset
   A write waited with ``pready`` low until the previous one had crossed to
   the reference domain. A bench that wrote RATE and OVERRIDE before releasing
   ``rst_n`` never finished the second write, because the reference side of
   the handshake was held in reset. Writes no longer wait. A write made while
   the handshake is busy is sent again once it is free, and the commands are
   counted, so that two of them cannot cancel as toggles would (commit
   e654692).

10.5 Rate write cut the bias short
   A RATE write during bias started the relock at once, so the band search
   began before the 120 bias cycles had run out. It showed as a reference
   loss recorded during a stop in bias at slow, N = 9, where fb should have
   had no clock. A rate write during bias now only takes the new nsel
   (commit e654692).

10.6 icp one code off after a reference stop
   At fast, a 1 us stop in the second search window gave icp 14 against 15
   undisturbed at N = 7, and a stop in the fifth window gave 15 against 16 at
   N = 8. Each window count rounds by up to one fb
   cycle depending on the phase of fb against the reference, and a stop moves
   that phase, so the trim difference moved by one or two counts. The divider
   is now reset for the first two cycles of every settling step, so each
   window starts at the same phase and the counts repeat (commit 785d2ee).

10.7 Band 0 at 3.30 GHz no longer flagged
   After that change the band-0 case at 3.30 GHz, N = 9, slow read a count of
   118 instead of 117 and passed the reach test, which then flagged only 11
   counts or more. The reach test now flags 10 counts or more (7.8 %), still
   above half of the largest band step at slow (6.7 %, 8.6 counts), in
   commit 785d2ee.

10.8 DN pumping before the watchdog fired
   In acquisition the missing-reference flop is not armed, so a stopped
   reference is caught by the watchdog alone, and DN stayed high for about
   27 ns with a watchdog of 8 quiet fb cycles. The watchdog now fires after
   4, which still allows fb up to about four times the reference.

10.9 Icarus limits met in the bench
   Icarus 13 stops with "sorry: inside expressions not supported yet" on
   ``inside`` in assignments, and a ``case`` on a string stopped vvp with
   "%cmp/u operand width mismatch" after the case had run. The RTL compares states explicitly and the bench selects
   its case with an if chain. A task's output arguments are written only when
   the task returns, so a time read inside a forked task is passed through a
   module variable.

11. Real-number model
---------------------

11.1 Automatic variables in always blocks
   Icarus 13 stops with "sorry: Overriding the default variable lifetime is
   not yet supported" on an ``automatic`` variable declared inside an always
   block. Such variables are now declared in the module.

11.2 Tasks called from a function
   The filter's ``value_now()`` function could not call the task that
   advances the state ("Functions cannot enable/call tasks"). The step and
   the advance are void functions, which both the events and ``value_now()``
   call.

11.3 $isunknown on a concatenation
   ``$isunknown({a, b, c})`` returned 1 in Icarus 13 for three known bits,
   so every detector input check failed at each reference edge. On a single
   vector it is correct. Each check of several signals now tests the
   reduction XOR of the concatenation against ``1'bx``.

11.4 A second ring edge at time zero
   The ring was started from the loop top's initial block, and the ring's and
   filter's own ``initial`` assignments of their outputs then made an event at
   time zero. The ring scheduled an edge for it, so two edges were in flight
   and the first reported an unknown band. Outputs are now given their start
   values in their declarations, which make no event.

11.5 Unknown values inside the reset step
   With the logic, the pump reported an unknown control input at 1 ps, the
   instant of reset, although every output was known after that time step.
   The logic's reset reaches its outputs through several delta cycles. Input
   checks now run 1 fs after a change and ignore time zero.

11.6 Reset edges at time zero
   A bench that declared ``rst_n = 0`` gave the asynchronous reset no edge,
   so the controls stayed unknown until the first reference edge. Both
   runners now drive the resets from unknown to low at 1 ps.

11.7 Forced controls in from_state
   Icarus prints "sorry: procedural continuous assignments are not yet fully
   supported" for a ``force`` whose right-hand side is a variable, and
   evaluates it only once. The operating-point runner sets its controls once
   for the whole run, so the warning is harmless there. It is not an error
   and does not fail the build.

11.8 Preset at time zero in the filter test
   The filter test set preset at time zero and the filter never saw the
   event, so the preset case matched the unshorted response. The test now
   sets preset at 1 ps. In the loop, preset comes from the logic's reset at
   1 ps.

12. Model fits
--------------

12.1 Fractional feedback offsets stopped the PFD run
   A bisection of the wide threshold ran pfd_tran at an offset of 33.75 ps,
   and ngspice aborted with a time step too small on ``ven#branch`` at
   5.25 ns (scratch run at typical, schematic). Offsets that are not whole
   picoseconds put pwl corners of the feedback source within a fraction of a
   picosecond of the reference source's own corners. The model bench now tests
   whole-picosecond offsets only, and interpolates the flag between them.

12.2 The wide threshold followed the cycle before
   With one test offset a reference cycle, the early threshold read 35.5 ps
   when each test followed a late one, while an offset of -36 ps left wide low
   in a run of early tests after a cycle with no offset (scratch runs at
   typical, schematic, with time steps of 0.5, 1, 5 and 10 ps, which all
   agreed). The phase-test flops
   carry the last cycle into the next near the threshold. Every test cycle now
   follows a cycle with no offset, so each starts from the locked state, and
   both thresholds read 37 ps at typical with the 62 nm sample lines and
   5 fF loads. Note that ``pfd_tran`` instead reaches each offset from a
   smaller one, so its figures and these may differ by the flag's hysteresis.

12.3 Block decks too long for a bench that every fault reruns
   One pfd_tran run cost 50 s, one pump_tran run 45 s and one divider_tran
   run 40 s at typical, so a 5 ps threshold sweep alone would have taken
   20 minutes of CPU. The PFD is now run on a 0.5 ns reference with all the
   tests of a round in one transient (three rounds, about 100 s), the pump's
   turn-on is read from the 40 ps and 100 ps pulses alone (17.8 ns in place
   of 34 ns), and the divider's delay from one feedback cycle after two.
   Ring runs stop seven spine edges after the start, at a length taken from
   the bands already run, and a run that falls short is repeated 1.5 times
   longer. A ring run then costs about 7 s in place of 39 s.

12.4 Every band needs two rows
   The first fit gave bands other than the kept ones a single row at
   Vd = 0, where the search runs. The model's ring needs two rows in every
   band and asserts outside a band's rows. Every band now also has rows at
   both ends of the op-amp's swing (fitted in the same bench), so no control
   that the filter can reach lies outside a band's rows.

12.5 Filter fit on unscaled columns
   The linear start of the filter fit (s Z (1 + a1 s + a2 s^2) = b0 + b1 s)
   put columns of 1 and about 1e26 into one least-squares problem, and the
   fit of a known response returned the wrong sign. The columns are now
   scaled to unit norm before the solve. The test with known poles and zero
   found this.

12.6 A pole at z = 1 counted twice
   The first sampled model built the denominator as the product of every
   term's own denominator, so the series R C loop carried a spurious root at
   z = 1 and read 0.30 of its stability limit against Gardner's 0.044. The
   open loop is now written over the common denominator (z - 1)^2 times one
   factor a filter pole, and the series R C case matches Gardner's bound to
   1e-6 in the tests.

12.7 The model left the transistor loop at slow
   Started from the transistor run's own control (+151.6 mV, band 1), the
   model at slow moved 12 ps a cycle faster than the transistor loop and
   ended 72 ps from it after 40 cycles (``make compare CORNER=slow``, whose
   record doc/records/model_vs_loop-slow.txt names its runs). The ring
   bench puts 3.2 GHz at +138.2 mV in band 1 at slow (bench model and the loop
   bench's own oscillator fit agree to 0.1 mV), while the ring inside the
   whole loop needed +151.6 mV in its free runs, so the model's ring runs
   0.44 % fast at the loop's control. At typical the gap is 1.0 mV and at fast
   0.3 mV. The record now also starts the model from the control at which its
   ring runs at the transistor ring's free-run frequency, and from there the
   two stay within 8.6 ps at slow. Why the ring in the loop runs slower at
   slow is not known yet.

12.8 The PFD changed under the fits
   The first fits of the three corners (commit 616b72e) loaded the PFD with
   5 fF on each output and used the 62 nm sample lines. The PFD on main now
   has 59 nm sample lines and its bench loads it with the loop's pump and
   bias, so the model bench's PFD deck now carries the same pump, bias and
   R1 loads, and every corner was fitted again on commit 6e9a915. The
   thresholds (early and late) now read 29.5 and 29.5 ps at typical, 43.0 and 41.5 ps at slow
   and 23.0 and 21.5 ps at fast, from lock. The pump load made the PFD runs slower
   (194 s of CPU at typical against 101 s).

12.9 Clipped control beyond the end rows
   The logic bench with the fitted files of commit 6e9a915 counted 65
   failures, every one a model assertion: the filter clips the control at
   its fitted swing (0.710446 V at fast), while the end rows of each band
   sat at the swing rounded to 0.1 mV (0.7104 V), so a clipped control lay
   0.05 mV beyond them (cases top_swing, slip and no_lock). The bench now
   cuts the swing inward to the rows' 0.1 mV grid before it writes both, so
   a clipped control lies exactly on the end rows.

13. Step comparison
-------------------

13.1 The zero read the static phase error
   Fitted to the 41 cycles of the whole transistor run from a 100 ps start
   (doc/records/model_vs_loop-CORNER.txt), the linear reference loop put the
   transistor's zero far from one at typical and slow, while the model's
   trajectories read within 2 % of one. The zero (tau2 = 231 ns at typical)
   sets the overshoot and its slow return, and over 100 ns a settled phase
   error of a few ps moves the same cycles, so the fit bent the zero to meet
   the transistor's static error. An ``offset`` parameter of
   ``rouleau.steps.identify`` now fits the settled error, about which the
   loop answers the step, and the figure is still taken over gain and zero
   alone.

13.2 The offset blurs the zero over short runs
   With the offset fitted, two identical 41-cycle phase steps of the
   reference loop (typical fit, 0.1 ps resolution) read 6.4 % on the zero,
   above the 2 % that identical runs must stay under, and 1.5 % over 100
   cycles. The offset is therefore left out by default and is meant for the
   settling run (about 100 cycles) and the frequency-step run. Over ten
   cycles gain and offset could not be told apart (the fit put the offset at
   tens of ps), so the offset needs 30 cycles or more, as the zero does.

14. Two-run form
----------------

14.1 Time step too small at the PFD enable
   The first settling deck (benches/settle.sp, scratch runs at fast) stopped
   with a time step too small in the reference's kit inverter at 0.52 ns,
   where the PFD enable rises, with time steps limited to 5 or 10 ps; it ran
   only at 2 ps, which cost 106 s of CPU for 20 cycles. The deck now sets
   chgtol = 1e-16 and abstol = 1e-13 beside the loop's 50 aF on every node,
   and runs with steps of up to 25 ps. Limits of 10, 25, 50 and 100 ps gave
   the same phase errors within 0.1 ps, so the edges, not the limit, set the
   steps.

14.2 The PFD saw the feedback high at its enable
   In the same runs the error grew by 150 ps a cycle: the fitted divider
   started with its output high, the PFD took the level as a feedback edge
   when it was enabled, and DN stayed on until the first reference edge
   4.4 ns later, which pulled Vd down by 0.17 V. The fitted divider now
   starts half a cycle from its edge, so the feedback is low at the enable,
   as the divider's reset leaves it in the whole loop.

14.3 Time of a settling cycle
   A 20-cycle settling deck from lock at fast took 54.7 s of CPU with the
   stock ngspice: about 370 time steps a cycle at 6.7 ms a step. The deck
   holds 370 FinFETs, 180 of them in the PFD and 107 in the pump. Gear
   integration was slower (164 s against 122 s for 40 cycles of the pull-in),
   and reltol = 1e-3 or trtol = 20 stopped the operating point. A third of the
   steps fell at the half cycle, on the falling edges of the reference and
   the feedback. Both are now 100 ps pulses, whose falling edges come while
   the PFD still resets, and 40 cycles of the pull-in at fast took 97 s in
   place of 122 s. The PFD acts on rising edges alone.

14.4 The steps at slow started off lock
   The first settling run at slow put the transistor's phase step 15 ps
   behind the model's, with no undershoot, and the step fit ran to its
   bounds. Released at Vd = +138 mV, the op-amp dipped the control by 10 mV
   in 0.5 ns and settled 1.9 mV short with a time constant of about 5 ns, so
   the ring ran slow through the step. The filter itself was not the cause:
   its transimpedance at slow moved by 0.2 % from Vd = 0 to +157 mV (an AC
   run biased through 1 G across each C2), and the same step with the ring's
   curve moved so that lock falls at Vd = 0 followed the model. The first
   reference edge now comes at the ninth feedback edge, a start run with the
   PFD held off measures the shortfall and moves the start point by it, and
   the model starts from the control measured in the cycle before the first
   edge. In bench ``loop`` at slow (commit 19bcd84, schematic) the steps then
   stayed within 2.2 ps (phase) and 0.9 ps (frequency) of the model, and the
   step figures read 12.7 % and 6.3 %.

14.5 The pull-in started a cycle away
   With the first reference edge held back to the ninth feedback edge for
   every segment, the ring at Vd = 0 drifted against the reference for nine
   cycles before the PFD was enabled, so the pull-in started 1.2 ns from its
   edge at slow and 0.46 ns at typical in place of 100 ps, away from the
   start that the model had sized it from. The pull-in, which starts at
   Vd = 0 with nothing to settle, now takes the first feedback edge again.

14.6 Core-minute budget of the sign-off run
   The budget was set from the 20-cycle settling deck at fast (54.7 s of
   CPU, 14.3) and the sign-off run on commit 8dd0b5c, and it was then held
   against the sign-off run of make test on commit 2330c22, whose CPU
   seconds are given in the following table (read with rouleau.runtimes;
   pfd_tran and pump_cm print no CPU figure, so their wall time stands in).

   ==========  =======  =======  =======  ====================================
   bench       typical  slow     fast     what sets it
   ==========  =======  =======  =======  ====================================
   loop        2510     2291     1642     fits, whole run or ten cycles,
                                          pull-in, two steps
   model       739      881      712      fits, three cold starts
   osc         658      586      880      16 bands, lock points
   pfd_tran    206      211      231      one offset sweep
   divider     87       109      79       three ratios, nsel changes
   pump_cm     54       42       44
   logic       62                         64 cases, reset test
   ==========  =======  =======  =======  ====================================

   The benches took about 12 000 s of CPU, or 200 core-minutes, and ran in
   1757 s on 8 cores, where 8 cores give 234 core-minutes in that time. The
   loop bench at slow sets the wall time: about 5 minutes of fits (block
   fits beside ring rows) and then the pull-in, 568 cycles at 1.4 to 2 s a
   cycle on a loaded machine, one ngspice process that no other run can
   shorten. The two faults rerun bench model and bench logic at their
   corners and took 503 s. make test took 2274 s, within the 45 minutes and
   over the 30 that CI aims at (pending row ``loop_run_time``). A second
   sign-off run on commit 6bd209f, with the same circuits and benches, took
   2501 s, and its loop bench at slow took 2020 s, over the 30 minutes a
   corner, because the pull-in shared the cores with more runs. Starting the
   pull-in beside the block fits, which size it, would take about 5 minutes
   off that corner.

   Each settling segment is only as long as its figure needs: the pull-in is
   the model's cycles to within 20 ps from the same state plus 10 % and the
   20 judged cycles (331, 568 and 136 at typical, slow and fast), the phase
   step 100 cycles (its undershoot and the start of the tail), the
   frequency step 120 cycles (its peak at about 14 cycles and the decay), and
   the transistor part 40 cycles at typical and 10 at slow and fast.

   The sign-off run of make test on commit 2c16b0b, with every transistor
   loop at the trimmed code, the ring rows about the filter's common mode
   and the filter netlist in every bench, took 2105 s on 8 cores: 1796 s for
   the benches and 286 s for the two faults. Its CPU seconds are given in
   the following table (doc/records/run_times.txt, where pfd_tran and
   pump_cm print no CPU figure, so their wall time stands in).

   ==========  =======  =======  =======  ====================================
   bench       typical  slow     fast     what sets it
   ==========  =======  =======  =======  ====================================
   loop        2685     2336     1994     fits, pull-in (368, 614 and 156
                                          cycles), segments from lock
   model       644      677      745      fits, three cold starts
   osc         456      373      687      16 bands, common mode, lock points
   pfd_tran    264      266      244      one offset sweep
   divider     83       94       76       three ratios, nsel changes
   pump_cm     109      102      126      ring on fst and slw
   logic       123                        125 cases, reset test
   ==========  =======  =======  =======  ====================================

   The benches took about 12 100 s of CPU, or 202 core-minutes, and the loop
   bench at slow set the wall time at 1717 s, within the 30 minutes a corner,
   its pull-in running at about 2.4 s a cycle on the loaded machine. The
   next steps are estimated beside it in the following table, in
   core-minutes, from the runs that each will repeat.

   ===================================  ============  =========================
   bench                                core-minutes  basis
   ===================================  ============  =========================
   seeded static phase                  30            four 40 s starts a code,
                                                      two codes, seeds, corners
   reference spur                       5             pump and filter, seeds
   hold drift                           5             2 us filter runs, both
                                                      ends of the range
   quadrature                           10            ring runs over seeds
   noise budget                         30            .noise of each block and
                                                      the ring's sensitivity
   filter characterisation              15            pulse trains at sizes
   flow and its layout fault            25            OpenROAD on pll_ctrl twice
   ===================================  ============  =========================

   The 120 core-minutes more would add about 15 minutes on 8 cores if they
   run beside the slow loop bench, which stays the critical path, and bring
   make test to about 50 minutes, within the 60 allowed but over the 45
   aimed at. These are estimates, not runs.

   The sign-off run of make test on commit 64318a2, with the wire loads, the
   quadrature seeds in bench osc and benches filter and spur, took 3950 s on
   8 cores: 3309 s for the benches and 615 s for the three faults. It shared
   the machine with make crossings and two single-bench runs, so its wall
   times are long. Its CPU seconds are given in the following table
   (doc/records/run_times.txt; pfd_tran and pump_cm print no CPU figure, and
   spur stopped at slow and fast, so their wall time stands in).

   ==========  =======  =======  =======  ====================================
   bench       typical  slow     fast     what sets it
   ==========  =======  =======  =======  ====================================
   loop        3264     2919     2528     fits, pull-in, segments from lock
   model       782      778      827      fits, three cold starts
   osc         665      543      983      16 bands, lock points, 20 seeds
   pfd_tran    470      447      440      one offset sweep
   spur        1325     257      707      12 runs of 8.4 ns, five seeds
   filter      165      108      246      hold runs at both lock ends
   pump_cm     214      202      220      ring on fst and slw
   divider     91       110      98       three ratios, nsel changes
   logic       147                        cases, reset test
   ==========  =======  =======  =======  ====================================

   The benches took about 18 500 s of CPU, or 309 core-minutes. Bench spur
   with its fixed start runs at every corner and takes 1055, 1095 and 1470 s
   (section 23.7), about 22 core-minutes more than in that run.

   The sign-off run of make test on commit 21a0e94, with the mended spur
   bench and nothing else on the machine, took 3503 s on 8 cores: 2871 s for
   the benches and 606 s for the faults, within the 60 minutes and over the
   45 aimed at. Its benches took about 20 000 s of CPU, or 334 core-minutes
   (doc/records/run_times.txt), of which bench spur took 71 and bench loop
   143. The seeded static-phase reading would add 24 to 38 core-minutes a
   corner (section 24.7).

15. Controller crossings and latching
-------------------------------------

The entries below come from bench ``logic`` (model, slow and fast parameter
files). The faults were shown by running the new reset and write cases of
this branch's bench on the RTL of commit 3fbda3e, and the fixes are on this
branch.

15.1 The handshake's two sides were reset apart
   The configuration handshake was reset by ``presetn`` on the bus side and
   by ``rst_n`` on the reference side, so a reset of one side left the
   request and acknowledge toggles out of step. An ``rst_n`` pulse in the
   second search window after two copies brought no fresh copy, and the loop
   relocked at N = 8 while RATE read N = 9 (slow) or N = 7 (fast). A
   ``presetn`` pulse while locked or during the search restarted the search
   and left the loop at the reset rate of N = 8. Both sides of both
   handshakes are now reset while either pin is low. The first copy after
   ``rst_n`` sets the counts without a command, and after ``presetn`` the
   bus side takes back the reference side's settings and counts from the
   first status copy before it sends anything.

15.2 A write changed the calibration under way
   TRIM and OVERRIDE were taken into the sequencer with every copy. TRIM = 22
   with icp 7 and BAND_EN written during either half of the trim ended on icp
   5 against 10 (slow, N = 9) and 11 (fast, N = 8), and the same write during
   bias or the search skipped the trim and locked on icp 7, with no flag.
   The sequencer now latches them at a restart, at a rate write and with the
   first copy after its reset.

15.3 The package compiled after its users
   A sorted glob of rtl/ put ``pll_ctrl_pkg.sv`` after the ``ctrl_*`` files,
   and Icarus and Verilator need a package ahead of its first import. The
   bench and the model runner list ``*_pkg.sv`` files first, and ``make
   logic_synth`` names the package first.

15.4 A reference stop while the divider is held in reset
   A stop that starts in the second or third cycle of the trim's first settling
   step, while the divider is held in reset, is not seen, because fb has no
   clock and the watchdog counts fb cycles. It is harmless: the sequencer's
   timer stands still with the reference, so the divider stays in reset
   through the stop and the settling step runs its full length after the
   return. Stops of 2, 10, 40, 200 and 1000 ns there ended on the undisturbed
   band and icp, with REF_LOST low, at slow (N = 9) and fast (N = 8). A stop
   in the first cycle, before the divider reset, is seen from 10 ns on.

16. Trim at the lock point
--------------------------

16.1 The trim read the gain across Vd = 0
   The trim forced the pump up and then down at icp = 8 and read the ring's
   gain over Vd = 0 +- 2 Icp R3, which is +-0.17 V at slow. At slow with
   N = 8 the loop locks at +138 mV in band 1, above the knee of the tuning
   curve, where the band moves 1.09 GHz/V against 1.27 GHz/V over the
   reading. The trim chose code 10 and left the bandwidth at 6.51 MHz (bench
   model on commit 3db7226, schematic rows), inside the 6 to 10 MHz row but
   below the aim of 6.6 MHz, and the transistor loop locks higher still.

   The trim now reads between Vd = 0 and one forced control on the side of
   the lock point. The same case reads 1.19 GHz/V, chooses code 11 and gives
   7.24 MHz, and the nine cases lie at 7.19 to 8.14 MHz (bench ``model`` in
   case mode on commit 63b2942, case files of commit 3db7226). Over the nine
   cases the ratio of the lock-point gain to the gain read narrowed from 0.86
   to 1.07 to 0.92 to 1.06 (ring rows of the case files). A higher target
   alone would have raised every case by the same factor and kept the spread
   of the reading across Vd = 0.

16.2 No Vd = 0 window before a start with BAND_EN set
   The kept band's search count places the lock point on one side of
   Vd = 0, but a start with BAND_EN set skips the search and counts no
   window at Vd = 0. The trim's first window is therefore counted at Vd = 0
   with the pump held, in place of one of the two forced windows, and it
   reads four times finer than the 128-cycle search window. In the
   band-override cases of bench ``logic`` (commit 2739c58) a start with
   BAND_EN set on the cold start's band chose the cold start's icp at slow
   (N = 9), fast (N = 7) and typical (N = 8).

17. The slow ring inside the loop
---------------------------------

At slow the loop bench's free runs needed +151.6 mV for 3.2 GHz in band 1,
where the ring bench read +138.2 mV (pending row ``ring_in_loop_slow``). The
runs of 17.1 to 17.3 took the loop deck and the ring bench deck as they
stood on commit 3fbda3e and changed one thing at a time (scratch runs at
slow, band 1, schematic). Frequencies are averaged over whole clock cycles,
and the control over the same cycles.

17.1 The ring follows its average control
   The loop deck was run with the PFD held off for 20 ns, from the control
   of the loop bench's last free run. In the free run's own window (2.5 to
   6 ns) the ring ran at 3.200022 GHz with Vd averaged at +147.87 mV and the
   control common mode 5.03 mV above vdd/2. The same deck with the ring's
   control ports on ideal sources at those two averages read 3.199971 GHz,
   16 ppm lower, so the op-amp's output stage and its ripple at the ring's
   frequency do not move the ring. With the PFD on, pulling in from a
   +99 ps start, the ring averaged 3.210330 GHz over 12 to 28 ns at
   +158.12 mV and +5.10 mV, and ideal sources at those averages gave
   3.210268 GHz, so the pump's pulses move it by 19 ppm. The loop deck on
   ideal sources at +138.2 mV and vdd/2, without the wire stand-in and with
   1 ps steps, read 3.198784 GHz against 3.198783 GHz from the ring bench in
   the same window. The divider, the spine and dummy buffers, the band
   tie-offs and the supplies of the loop deck therefore leave the ring
   unchanged.

17.2 The parts of the offset
   Inside the loop the ring averaged +147.87 mV, 9.67 mV above the ring
   bench's figure. The table below gives each difference between the two
   decks, measured by changing it alone in the ring bench deck near the
   same control. At 1.08 GHz/V a millivolt is 337 ppm.

   ================================================  =========  =========
   difference                                        frequency  control
                                                     (ppm)      (mV)
   ================================================  =========  =========
   50 aF on every node in the loop deck              -1772      +5.26
   control common mode 5.03 mV above vdd/2           -896       +2.66
   window 2.5 to 6 ns against the first five cycles  -377       +1.12
   steps of up to 2 ps against 1 ps                  -215       +0.64
   op-amp, loads and supplies of the loop deck       +15        -0.04
   sum                                               -3245      +9.63
   ================================================  =========  =========

   The parts add to 9.63 mV against the 9.67 mV measured. The loop bench
   reports the control it starts the free run from, and the filter leaves
   that state as the ring starts. Vd dipped to +141 mV within the first
   nanosecond and averaged +147.87 mV over the window, 3.70 mV below the
   start of +151.57 mV, which makes up the rest of the 13.4 mV. Over 20 ns the free-run
   control then rose by a further 1.4 mV.

17.3 The bank's open branches settle slowly
   At a fixed control the ring bench's frequency kept falling after its
   five cycles, to 3.198206 GHz after 100 ns at +138.2 mV, 558 ppm below the
   five-cycle figure of 3.199990 GHz. The node between a bank capacitor and
   its open switch has no DC path but the switch's leakage, so the
   operating point leaves it at 0 V. The ring's swing pumps it up through
   the switch, and it reached 0.264 V after 40 ns at slow. Started at
   0.27 V, the same run read 3.198279 GHz over its first five cycles and
   3.198215 GHz after 40 ns. The level holds within a few millivolts over
   20 ns when started at 0.28 V at slow, 0.294 V at typical and 0.309 V at
   fast, which is 0.42 vdd at each corner. At typical the first five cycles
   had read 0.05 % below the settled ring, and at fast 0.01 %.

17.4 Fix
   The ring bench deck now carries the loop deck's 50 aF on every node,
   starts the open bank branches at 0.42 vdd and the closed ones at 0 V, and
   holds its steps to 2 ps as the loop deck does. The model bench's ring rows
   take the same steps. With the bank at rest, the first five cycles read
   within 20 ppm of the cycles over 10 ns (slow in bands 0, 1 and 15, fast in
   band 15, scratch runs on commit 3c47a0e), so the ring bench's five cycles
   and the loop bench's window of 2.5 to 6 ns now read the same ring.

   The step was matched to the loop deck rather than shortened, so that both
   benches carry the same error. The table below gives that error at slow,
   band 1, +138.2 mV, against a run with 0.25 ps steps (3.192768 GHz).

   =========  ==========  =======
   step       frequency   error
   (ps)       (GHz)       (ppm)
   =========  ==========  =======
   2          3.191894    -274
   1          3.192577    -60
   0.5        3.192729    -12
   =========  ==========  =======

17.5 Lock points
   The table below gives the lock point of each rate from osc on commit
   3c47a0e (schematic, 443, 485 and 832 s of CPU at slow, typical and fast),
   with the control of osc on commit 0a2e67d beside it.

   =======  =====  ====  ========  ==========  ==========
   corner   rate   band  Vd        local gain  Vd before
            (GHz)        (mV)      (GHz/V)     (mV)
   =======  =====  ====  ========  ==========  ==========
   typical  2.8    6     -38.76    1.599       -39.4
   typical  3.2    4     -46.63    1.832       -49.5
   typical  3.6    3     +27.33    1.900       +25.8
   slow     2.8    2     +94.75    1.059       +88.9
   slow     3.2    1     +145.72   1.064       +138.2
   slow     3.6    0     +127.55   1.246       +117.8
   fast     2.8    15    -83.54    1.719       -83.8
   fast     3.2    13    +11.38    2.083       +10.9
   fast     3.6    10    +16.53    2.322       +15.6
   =======  =====  ====  ========  ==========  ==========

   Over the corners and rates the gain spans 1.06 to 2.32 GHz/V, a ratio of
   2.2 as before. At slow the largest band step is 13.3 % and the overlap
   there 10.0 %. The five runs of band 4 at typical within 50 mV of its lock
   point now lie 0.21 MHz rms about a quadratic through them, against the
   1.3 MHz of note 9.5, so that wobble came from the bank settling during
   the five cycles.

   Fitted to the new ring rows, bench model still meets the bandwidth and
   peaking rows at every corner and rate. The bandwidth after trim lies
   between 6.38 MHz (slow, 3.2 GHz) and 8.07 MHz, and the peaking is at most
   1.17 dB (fast, 2.8 GHz). These are model runs on commit d58cb0a at slow
   and 9611e55 at typical and fast, with 692, 629 and 658 s of CPU.

17.6 What remains at slow
   The ring bench puts 3.2 GHz at +145.72 mV, 5.85 mV below the loop bench's
   +151.57 mV, which is 0.19 % of frequency at 1.064 GHz/V. The table below
   gives the parts of that residual.

   ==================================================  =========
   part                                                control
                                                       (mV)
   ==================================================  =========
   free run's start control above its window average   +3.70
   control common mode 5.03 mV above vdd/2             +2.67
   loop deck's bank started at 0 V                     -0.51
   op-amp, loads and supplies of the loop deck         -0.05
   sum                                                 +5.81
   ==================================================  =========

   The ring bench deck, set as the loop deck's free run has it (Vd at
   +147.87 mV, common mode at +5.03 mV, bank started at 0 V), read
   3.199974 GHz over 2.5 to 6 ns, against 3.200022 GHz in the loop. With the
   bank at rest the same run read 3.199437 GHz, and at the ring bench's own
   common mode it puts 3.2 GHz 2.15 mV below the window average (scratch
   runs on commit 3c47a0e, slow, band 1, schematic).

   The first and third parts belong to the loop bench. Its free run reports
   the control it starts from, and the filter leaves that state within the
   first nanosecond (17.2). Its deck also starts the open bank branches at
   0 V, where the ring runs 168 ppm fast in the window. With the bank started
   at rest and the control read as the window's average, the loop bench
   would read the ring bench's control plus 2.6 mV.

   The common mode is the remainder. Inside the loop the filter's output
   common mode sat 5.03 mV above vdd/2 over the free run's window (17.1),
   and the ring runs 176 ppm slower for each millivolt of it at slow.
   The ring bench holds both control ports symmetric about vdd/2, because
   the oscillator bench's netlist holds only the ring and the clock buffer,
   so it cannot take the common mode from the blocks that set it. The model
   carries no common mode either.

17.7 The loop deck's bank
   The loop deck now starts the ring's open bank branches at 0.42 vdd and
   the closed ones at 0 V, with the ring bench's own initial conditions
   under the xpll.xring prefix, so the free run's window reads the settled
   ring as the ring bench does.

17.8 The free run's control
   A free run now reports Vd averaged over the clock cycles that give its
   frequency (the last 3.5 ns of the 6 ns run), and the calibration steps
   the start control by the gain seen between those averages. The whole
   run prints both controls, vd0_mv (the deck's start) and vd_free_mv (the
   kept free run's window). The model beside the whole loop (same_vd) now
   starts from vd_free_mv, because the filter leaves the start control
   within the first nanosecond and the ring then runs at the window's
   control. Its same_f start and the loop bench's ten-cycle runs read the
   free run's frequency and are unchanged.

   At slow in band 1, with the bank started at rest, a free run started at
   +152.080 mV ran at 3.199980 GHz with +148.335 mV over its window, so
   3.2 GHz lies at +148.35 mV in the loop (loop deck on commit 4c05bd6,
   schematic, 32 s of CPU). The window control lies 3.75 mV below the start,
   and +148.35 mV is the ring bench's control then plus 2.6 mV, as 17.6 gave.

17.9 Control common mode
   Deck ``ring_cm.sp`` holds the bias, the pump with UP and DN low at code
   16, and the filter, as the loop holds them in a free run. At DC the
   integrator leaves the difference of the outputs open, so a servo current
   into the pump's outputs holds fst - slw at the swept Vd in place of the
   charge on C2, and the op-amp stays in its linear range. A DC sweep from
   -0.5 to +0.5 V in 10 mV steps gives the outputs' common mode above
   vdd/2 (0.7 s of CPU at slow). With the ring on the control ports the
   common mode moved by 3 uV, so the deck leaves it off.

   The first form of the deck set Vd with a voltage source across fst and
   slw. That source forces the op-amp's output stage, and the common mode
   then rose with Vd (5.91 mV at +148 mV and 10.68 mV at +300 mV) where the
   servo gives a common mode that falls. The table below gives the servo's
   sweep at slow (commit 395467a, schematic). It is even in Vd to 0.01 mV.

   ===============  ===========
   Vd, either sign  common mode
   (mV)             (mV)
   ===============  ===========
   0                6.07
   148              5.44
   230              4.36
   300              2.74
   430              -3.22
   500              -8.63
   ===============  ===========

   Bench osc runs the sweep once a corner and sets each ring run's controls
   at vdd/2 + cm + Vd/2 and vdd/2 + cm - Vd/2, with cm read linearly
   between the sweep's points at that run's Vd. The sweep holds the pump
   idle, as in the free runs. In lock the pump's UP and DN overlap also
   moves the op-amp's input common mode (bench pump_cm, design review
   DR-14), which the sweep leaves out. The model bench's ring rows and the
   loop bench's own oscillator fit still hold the controls about vdd/2.

17.10 Lock points at slow
   The table below gives the lock points of osc at slow on commit 395467a
   (schematic, 449 s of CPU), with those of commit 3c47a0e from 17.5 beside
   them.

   =====  ====  ========  ==========  ===========  ======  ========  ==========
   rate   band  Vd        local gain  common mode  band    Vd        gain
   (GHz)        (mV)      (GHz/V)     (mV)         before  before    before
                                                           (mV)      (GHz/V)
   =====  ====  ========  ==========  ===========  ======  ========  ==========
   2.8    2     +97.42    1.036       5.81         2       +94.75    1.059
   3.2    0     -145.16   1.384       5.46         1       +145.72   1.064
   3.6    0     +130.67   1.243       5.59         0       +127.55   1.246
   =====  ====  ========  ==========  ===========  ======  ========  ==========

   Band 1 now puts 3.2 GHz at +148.60 mV (1.063 GHz/V through the runs
   within 50 mV), so band 0 lies nearer 0 V by 3.4 mV and the band search
   keeps it for 3.2 GHz at slow. Typical and fast are given in 17.12.
   The bands' reach and steps moved by under 0.1 % (band_low
   0.955 GHz, band_high 3.781 GHz, overlap 10.0 %, largest step 13.3 %).

17.11 What remains at slow
   The table below sets the loop's free runs beside the ring bench at the
   same band, both at slow (osc on commit 395467a, free runs on commits
   4c05bd6 and 0ec44fb with the same loop deck and reading, schematic). The
   loop's control for 3.2 GHz is read from the kept free run through the
   local gain.

   ====  ===========  ==========  ========  ========
   band  ring bench   loop        residual  residual
         (mV)         (mV)        (mV)      (ppm)
   ====  ===========  ==========  ========  ========
   1     +148.60      +148.35     -0.25     -83
   0     -145.16      -145.45     -0.29     -125
   ====  ===========  ==========  ========  ========

   The band 0 calibration took three free runs (126 s of CPU). The 5.85 mV
   of 17.6 is therefore down to 0.25 mV in band 1. The loop deck starts fst
   and slw about vdd/2, and over the band 1 window the common mode averaged
   5.03 mV and was still rising (4.88 mV over 2.5 to 4 ns), against 5.43 mV
   from the sweep at that Vd. Those 0.40 mV make -0.21 mV of control, and
   the op-amp, loads and supplies of the loop deck the -0.05 mV of 17.6.

   The loop's common mode within its 6 ns depends on how it is started. A
   scratch copy of the loop deck that started it at +5.915 mV read 4.46 mV
   over the same window, falling, and put 3.2 GHz at +148.05 mV (39 s of
   CPU). The input common mode settles through 2 M and C2 in 37 us (design
   review DR-14), so where a locked loop's output common mode settles is
   not known from runs this short. The residual is above the calibration's
   50 ppm tolerance and the ring bench's 20 ppm, so pending row
   ``ring_in_loop_slow`` stays, with this reason.

17.12 Typical and fast
   The table below gives the lock points of osc with the common mode at
   typical (commit 364a05d, 556 s of CPU) and fast (commit 236a4ba, 700 s
   of CPU), schematic, with the controls of 17.5 beside them. The sweep puts
   the common mode 1.42 mV above vdd/2 at typical and 1.90 mV below it at
   fast at every lock point.

   =======  =====  ====  ========  ==========  ==========
   corner   rate   band  Vd        local gain  Vd before
            (GHz)        (mV)      (GHz/V)     (mV)
   =======  =====  ====  ========  ==========  ==========
   typical  2.8    6     -38.38    1.596       -38.76
   typical  3.2    4     -46.26    1.829       -46.63
   typical  3.6    3     +27.84    1.878       +27.33
   fast     2.8    15    -83.56    1.726       -83.54
   fast     3.2    13    +10.79    2.095       +11.38
   fast     3.6    10    +15.91    2.334       +16.53
   =======  =====  ====  ========  ==========  ==========

   Over the corners and rates the gain now spans 1.04 to 2.33 GHz/V, a
   ratio of 2.25. The bands are those of 17.5 except at slow, 3.2 GHz.

   The first run at fast stopped at the transient's first point in band 10
   at +74.03 mV (cm -1.90 mV, "Timestep too small" at node
   xring.xstage1.xpos.prail). The same deck converged at +74.00 mV, at
   cm -1.90 mV and -1.50 mV, and with the kick at 10, 25 and 30 mV, and read
   3.72894 GHz with each kick. A ring bench run whose first timepoint fails
   is therefore run once more with a 30 mV kick, and any other failure still
   stops the bench. On commit 236a4ba that retry was taken once at fast.
   The model bench's ring rows at fast then stopped the same way (band 0
   at +0.436 V, bench model, and band 13 at +0.436 V, bench loop, commit
   8bcea2c), so they now go through the same retry (commit e2ccc19).

18. Loop bench at the trimmed code
----------------------------------

The loop bench runs the pull-in, the transistor cycles and both steps at
the pump code that the model's cold start at N = 8 chose after trim, and it
reads static phase at code 16 and at that code from the net pump charge per
cycle (the design review, DR-24 and DR-31). The figures in this section come
from bench ``loop`` on the schematic, run one corner at a time with three
ngspice processes on a machine that other runs shared (load average 4 to 5
on 8 cores). The typical and slow runs are on commit e99aa5e, whose trim
reads between a Vd = 0 window and one forced window (section 16). The fast
run is on commit ca1585d, before that trim, which chose the same code 11
there.

The following table gives each corner's figures.

   ==================================  =======  =======  =======
   figure                              typical  slow     fast
   ==================================  =======  =======  =======
   band                                4        1        13
   trimmed code                        9        11       11
   pull-in (cycles)                    372      607      156
   model within 20 ps after (cycles)   320      533      123
   settle_lock (ps)                    13.94    12.38    14.65
   lock (ps)                           10.25    12.38    14.65
   static phase, code 16 (ps)          -0.314   -0.255   -0.192
   static phase, trimmed code (ps)     -0.299   -0.209   -0.168
   charge slope / Icp, code 16         1.05     1.05     1.05
   charge slope / Icp, trimmed code    1.09     1.07     1.09
   transistor lock point (mV)          -45.90   +151.45  +10.56
   local gain there (GHz/V)            1.835    1.039    2.061
   lock-point bandwidth (MHz)          7.21     6.85     7.91
   lock-point peaking (dB)             0.84     0.69     1.09
   phase step match (%)                12.85    9.89     3.84
   frequency step match (%)            12.85    6.70     3.84
   power (mW)                          5.49
   ==================================  =======  =======  =======

The lock point is the whole run's control over its last 20 cycles at
typical and the ten cycles' calibrated control at slow and fast. Its local
gain is the least-squares slope of the ring rows within 50 mV of it, and
rows are added 40 mV either side where the fit holds none. Every corner
meets the project rows of 6 to 10 MHz and at most 1.5 dB. On commit
ca1585d, where the trim chose code 10 at slow and typical, slow read
6.16 MHz and 0.74 dB, and typical 8.09 MHz and 0.78 dB.

18.1 Static-phase starts landed late
   The first two starts of each code are asked at -3 and +3 ps, but their
   first errors came 29.5 ps later at slow, 16.9 ps later at typical and
   13.4 ps later at fast, because the ring drifts while the op-amp settles
   from the start point. Both starts then lie on the positive side of the
   balance. The bench runs two more starts either side of the zero of the
   line through the first two, each moved back by their mean drift, and
   reads the pair that brackets the zero. At slow and code 11 they came to
   -3.4 and +1.8 ps. The extra runs take 20 to 60 s each beside the pull-in.

18.2 Known answer of the static-phase reading
   The case file ``tests/cases/static_phase.txt`` (written by
   ``tests/cases/static_phase.py``) holds six-cycle starts of a pump whose
   net charge per cycle is code x iunit x (error - zero), with zeros of
   +0.42 ps at code 16 and -0.15 ps at code 10, the first cycle at ten times
   its charge and a drift of -0.1 ps a cycle. At code 10 a first pair lies
   30 ps late, as at slow, and a second pair brackets the zero. The reader
   finds both zeros within 0.005 ps from the cycle values and within
   0.05 ps from pump-current waveforms built from the same errors, and the
   late pair alone gives the line's estimate of the zero.

18.3 Run time at the trimmed code
   The loop's slow tail grows as the pump current falls, so the pull-in at
   the trimmed code is longer than the 331, 568 and 136 cycles at code 16
   (typical, slow and fast). The table below gives the times in seconds of
   the runs above and of the earlier runs on commit ca1585d at code 10. The
   segments from lock (a start run, both steps and four static-phase starts)
   run one at a time after the fit, which ends with the PFD's rounds.

   =======  ====  =======  =====  =====  =======  ============  ==========  =========
   corner   code  pull-in  bench  bench  pull-in  pull-in wall  transistor  segments
                  cycles   wall   CPU    start    (s a cycle)   cycles end  from lock
                                                                            end
   =======  ====  =======  =====  =====  =======  ============  ==========  =========
   typical  9     372      1101   3073   166      894 (2.40)    885         1039
   typical  10    366      1098   3047   165      895 (2.44)    853         1044
   slow     11    607      1387   2705   145      1239 (2.04)   467         837
   slow     10    616      1407   2781   153      1253 (2.03)   506         872
   fast     11    156      1000   2040   136      369 (2.36)    512         1000
   =======  ====  =======  =====  =====  =======  ============  ==========  =========

   At slow the pull-in sets the wall time. It starts beside the PFD's
   rounds, as soon as the block fits and ring rows give its code and
   length, and every other run fits on the other two processes beside it.
   The bench took 23.1 minutes at code 11 and 23.5 minutes at code 10
   against the 30 allowed a corner, so it was neither shortened nor split.
   At typical the pull-in and the segments from lock end close together,
   and at fast the segments from lock set the time, 500 s after the pull-in
   ends. The whole transistor run at typical (40 cycles) starts at once from
   the committed parameter file's band, control and code, and the corner's
   own fit agreed with them, so it was not run again.

   On commit feef00b, whose ring rows carry the loop's wire stand-in and
   2 ps steps (section 17), slow locks at +145.72 mV at code 11, and its
   613-cycle pull-in started at 102 s and took 1023 s, so the bench took
   1125 s wall and 2275 s of CPU (lock-point bandwidth
   7.10 MHz, peaking 0.67 dB).

   A pull-in cycle took 2.0 to 2.4 s here. At 2.7 s a cycle the 607 cycles,
   started at 145 s, would end at the 30 minutes. The loop bench at slow
   took 2020 s in the loaded sign-off run on commit 6bd209f (code 16, 568
   cycles started after the fits). ``make test`` was not run at the trimmed
   code (pending row ``loop_run_time``).

19. Model rail and one filter netlist
-------------------------------------

19.1 The model's swing was the op-amp's hard rail
   The model took its control swing from the op-amp's hard rail, Vd with
   5 uA forced into or out of xp and C2 open (+-0.667 V at typical), while
   the op-amp's gain there is far down, and it clamped the C2 voltage to the
   same swing (the design review, DR-26). A model run that reached the rail
   therefore left it as soon as the current reversed. The swing is now the
   control at which the op-amp's gain at 1 kHz has fallen 6 dB from its gain
   at Vd = 0 (bench ``filter_swing``, the ring on fst and slw), and C2 goes
   on integrating while the output is clipped. The fitted swings, with the
   pump offsets of 19.2, are given in the following table (bench ``model``,
   schematic, slow on commit 1fe27a5, typical on commit d46c49e and fast on
   commit 8e5d2c5, whose file header adds "+modified" for uncommitted edits
   to a document and a test that the bench does not read). The hard rail at
   typical and slow is from the fits on commit 3db7226.

   =======  =============  =========  ===========
   corner   hard rail (V)  swing (V)  pump offset
   =======  =============  =========  ===========
   typical  +-0.667        +-0.358    48.6 nA
   slow     +-0.615        +-0.290    143.8 nA
   fast     +-0.710        +-0.436    35.6 nA
   =======  =============  =========  ===========

19.2 The pump model dropped its offset
   The line through the six pump_dc codes was fitted with an intercept,
   but the model used the slope alone (a minor point of the design review,
   read with DR-26), so its pump read 0.8 %, 2.0 % and 0.6 % low at code 10
   at typical, slow and fast. The parameter files now carry
   ``pump.offset_up`` and ``pump.offset_dn``, and the model delivers code x
   step + offset at every code but 0. The provisional files carry no offset.

19.3 Benches drew the filter again
   ``opamp_ac`` drew the filter network by hand, so its phase margin could
   not see a change to the filter netlist, and the filter's values were
   typed again in five benches and six tests (the design review, DR-27).
   ``opamp_ac``, ``filter_ac``, ``pump_tran``, ``pump_cm`` and
   ``filter_preset`` now instantiate the filter subcircuit, each deck reads
   the element values it needs from the instance (corner scales included),
   and the tests and the model bench read them from the netlist through
   ``rouleau/netlist.py``. ``opamp_ac`` takes the op-amp's loop gain inside
   the filter by double injection at two zero-volt probes placed in the
   filter at the op-amp's inputs.

   With the C1 slip fault applied to a copy of the tree, ``opamp_ac`` at
   slow moved as given in the following table (schematic, commit 936d17e).

   ============================  ========  =============
   figure                        as drawn  C1 at 4.8 pF
   ============================  ========  =============
   phase margin in filter (deg)  77.96     80.12
   loop crossover (MHz)          302.4     303.4
   ============================  ========  =============

   The margin moves by +2.2 deg and still meets its row (at least 60 deg),
   so this row does not catch the fault, whose entry names row peaking
   (not run here). As drawn,
   the margin at slow reads 78.0 deg, against 84.3 deg from the hand-drawn
   network broken by 1 G inductors (section 7.2, commit 2fb9bbe). The
   filter instance adds the preset switches and the probes, and the two
   ways of breaking the loop differ, and which of these makes the 6 deg has
   not been separated. ``filter_ac`` at slow is unchanged at 1.54 % and
   3.47 deg against H(s) (schematic, commit 8e5d2c5), with the ideal
   response now built from the instance's values.

19.4 Recovery from the rail
   Bench ``rail_recovery`` drives the transistor pump at code 16, the filter
   and the ring in band 4 with the source forced from 4 ns to 300 ns and the
   sink from 300 ns to 600 ns, and runs the model's pump and filter from the
   committed parameter file of the corner under the same drive. The figures
   are given in the following table (``rail_recovery``, schematic beside the
   model, commit 3f1f03d). Times are taken from the release at 300 ns.

   =======  ==========  =========  ===========  =======  ============
   corner   run         highest    inside the   through  summing
                        control V  swing, ns    zero ns  nodes, mV
   =======  ==========  =========  ===========  =======  ============
   typical  transistor  0.567      3.45         69.20    7.9
   typical  model       0.358      3.00         71.18
   slow     transistor  0.564      7.17         21.96    53.0
   slow     model       0.290      6.00         21.83
   =======  ==========  =========  ===========  =======  ============

   The transistor control passes the model's swing (105 ns at typical, 20 ns
   at slow) and keeps rising more and more slowly as the op-amp's gain
   falls, to about 0.56 V at release. The model clips at its swing from
   101 ns and 19 ns, and its C2 integrates the whole pump current until the
   release. The model crosses zero 1.98 ns (2.9 %) late at typical and
   0.13 ns (0.6 %) early at slow. The bench took 844 s of CPU at typical
   and 524 s at slow, nearly all of it ngspice (149 540 and 120 030 steps).
   It has not been run at fast.

   With preset on at time zero, as first drawn, ngspice found no operating
   point at typical: gmin stepping, source stepping and the transient
   fallback all failed, with or without node sets, and in scratch copies
   without the ring or without the kick on the starved rail as well. With
   preset off it converges at once by gmin stepping, and the circuit's
   symmetry puts Vd within 0.1 mV of 0. Preset now rises 10 ps after the
   operating point. A first run at slow with preset on from the start
   (commit 8e5d2c5) read 7.19 ns and 21.99 ns for the transistor and 6.00 ns
   and 21.83 ns for the model.

19.5 The ring on fst and slw in the transient benches
   ``pump_cm`` and ``filter_preset`` loaded fst and slw with 50 fF, against
   the ring's 196 to 332 fF (section 7). Both now carry the ring itself in
   band 4, because its starving gates are the load that the loop has there
   and nothing has to be typed in. A ring left at its balanced point would
   start to oscillate part way through a run, so one starved rail is set
   20 mV off at the start and the ring runs from the first step. Each deck
   prints the ring's swing (``ring_pp``).

   ``pump_cm`` at slow reads a settled input common-mode shift of 10.06 mV
   (row input_cm, at most 30 mV) with the ring swinging 0.69 V (schematic,
   commit 230666e), and took 77 s of CPU. ``filter_preset`` at slow was
   stopped by the bench's default time-out of 30 minutes (schematic, commit
   230666e). Its run holds 0.92 us at steps of at most 1 ps. A scratch copy
   with the release at 20 ns and 130 ns of pulses took 560 s of CPU, about
   3.7 ms a step, so the whole deck needs about 57 minutes. In that scratch
   run the ring swung 0.69 V, xp and xn spiked 72.8 and 73.3 mV from vcm at
   the pump edges, and the held levels sat 6.2 mV from vcm, close to the
   figures of pending row ``dr6_pulse_train``.

   With steps of at most 2 ps, as in the loop deck, and an hour's time-out,
   ``filter_preset`` at slow ran in 1472 s of CPU (schematic, commit
   f0bc373). The ring swung 0.69 V, xp and xn spiked 71.8 mV from vcm at the
   pump edges, the held levels sat 6.3 mV from vcm, and the output common
   mode stayed within 6.2 mV of vcm. Typical and fast were not run.

19.6 Probes at the op-amp's inputs stopped the settling run
   The loop probes that bench ``opamp_ac`` injects through were first placed
   in series with the op-amp's inputs, where their branch carries only gate
   current. The settling run's pull-in at fast then stopped 3.66 ns in with
   a time step too small at the probe's branch (bench ``loop``, fast,
   commit dc851d0, schematic), and the same deck with the op-amp tied
   straight to the summing nodes ran on. The probes now sit in series with
   the op-amp's outputs, where the branch carries the output current, and
   the deck ran past that point. The bench measures the same loop there:
   its phase margin read 77.958, 70.033 and 58.730 deg at slow, typical and
   fast against 77.958, 70.032 and 58.731 deg with the probes at the inputs.
   The op-amp's own gain is read on the open-loop copy with the ring as its
   load, because behind a probe at the outputs the ratio of output to input
   carries the output impedance's share.

19.7 The op-amp's margin with the filter netlist at fast
   With the filter netlist in place of the network drawn in the bench, the
   phase margin of the op-amp's loop in the filter read 58.73 deg at fast,
   below the 60 deg row, where the drawn network had given 71.0 deg (bench
   ``opamp_ac``, commit dc851d0 and the drawn network on commit 2fb9bbe,
   schematic). The drawn network had no preset switches, whose 64-fin
   devices sit on each summing node and each C2 node, and fewer fins raised
   the margin, so their capacitance at the op-amp's inputs is the likely
   cause. One attempt was run: 16 fins a switch read 60.35 deg, too little
   margin, with four times the switch's share of R3 while the trim runs;
   32 fins stopped at the operating point. The row stays unmet (pending row
   ``pll:spec:opamp_phase_margin``), and the mend belongs with the op-amp's
   compensation and the switch sizes together.

20. Wire loads
--------------

20.1 Where the loads sit
   Every internal net of every subcircuit in spice/ carries one
   ``Cw<net> <net> 0 {cwire}``, 0.15 fF at every corner. Ports carry none, so
   a net that two blocks share is loaded once, by the level that wires it:
   spice/pll.sp for the nets between the blocks, and each bench deck for the
   nets it wires itself. rouleau.wires reads the nets of a netlist, and
   tests/test_wire_loads.py holds every block and deck to the rule, with a
   planted netlist that misses one load. The 50 aF shunt of the loop, ring
   and settling decks stays as a convergence aid beside the loads; the runs
   were not tried without it. The decks that Python writes itself (the PFD fit
   deck of bench model and the settling run's ring fit deck) carry no loads
   yet (pending row ``wire_loads``).

20.2 What moved
   The ring slowed by 0.05 % (band 15) to 0.73 % (band 0), since 0.15 fF is
   small beside the ring's own 200 fF phases. The PFD moved most: 0.15 fF on
   every stack node of its reset line lengthened the fitted reset delay from
   39.7 to 59.5 ps at typical and from 32.1 to 45.5 ps at fast, and the
   divider's delay grew from 23.5 to 29.3 ps at typical (bench model, commit
   8500f9d's netlists, schematic). pfd_tran at fast still reads 20 ps for
   both wide thresholds, the row's lower limit (pfd_tran, fast, commit
   1efe903, schematic). At slow band 0 at +0.3 V reaches 3.753 GHz, against
   3.781 GHz before.

20.3 Whole run stopped before its first reference edge
   The loop bench at typical stopped with "the first feedback edge (249 ps)
   would reach the PFD before any reference edge". The first reference edge
   was placed from a fixed 1.5 ns settling guess, and with the loads the
   divider's first edge after reset came earlier. The settled feedback edge is
   now the first of the free run's cycles that stay within 1 % of the
   reference period to its end, the reference leads it by the 100 ps start
   error, and the PFD enable rises midway between the last earlier feedback
   edge and the first reference edge, so early feedback edges meet a PFD held
   in reset. The closed run's start then stopped on a time step too small
   with the node sets of the free run, and converged without them, so a start
   that fails is run once more from the cold guess.

20.4 Model bench at slow without ring runs near its control
   At slow the model bench stopped with "fewer than two runs within 50 mV of
   -0.1273 V": the band search for 3.2 GHz settled in band 0, beside the band
   1 that the bench predicts from the Vd = 0 rows (the two lie 0.1957 and
   0.1960 GHz from 3.2 GHz). After the cold starts every settled control with
   fewer than two runs within 50 mV in its band now gets runs 40 mV either
   side, the case file is written again and the cold starts repeated, at most
   two rounds.

20.5 Case files
   tests/cases/typical.params and fast.params were written by bench model
   before the netlists with the loads were committed, so their header names
   bbfe480 with changes; the netlists they came from are those of commit
   8500f9d. slow.params was written on commit 1efe903. The controller bench
   reads all three.

20.6 The loop bench's band at slow
   At slow the loop bench stopped with "the model's search kept band 0, the
   bench fitted band 1" (loop, slow, commit 1efe903, schematic). The bench
   took the band whose Vd = 0 frequency lies nearest 3.2 GHz, and band 1 lay
   0.1957 GHz below against band 0's 0.1960 GHz above. The controller counts
   floor(f / 3.2 GHz x 128) feedback edges in a search window, so band 1
   counts 120, 8 short, and band 0 counts 135, 7 over, and the search keeps
   band 0. The bench now keeps the band by the search's own count, the faster
   of two equally near.

20.7 The controller bench with the slow case file
   With the slow case file written with the loads, three of the 125 cases of
   bench logic failed: at slow and N = 9 the relock after a reference loss in
   the fourth search window, and after a 40 ns reference stop in either trim
   window, trims to pump code 10 where the undisturbed start trims to 11
   (bench logic, commit 1efe903, model). The typical and fast case files
   alone gave no failure. The cause is not found. The three checks stand
   listed in tests/cases/logic_misses.txt with their reason, and the bench
   fails if a listed check passes or does not run (pending row
   ``logic_misses``). The planted fault on the missing-reference flop still
   fails 11 checks.

20.8 Operating point of the filter benches at fast
   With the wire loads opamp_ac and filter_ac found no operating point at
   fast: Newton, gmin stepping and source stepping all failed from the node
   sets that served before, "trouble with node vbn" (commit 1efe903,
   schematic). The failure came and went with the deck's loads alone and
   with the vbn node set moved by a few mV, so the start is fragile rather
   than wrong. Both decks now start from gmin stepping at once
   (.option noopiter), and filter_ac sets vbn at 0.30 V, 20 mV under its
   level at fast. opamp_ac then reads 69.76, 77.76 and 58.45 deg at typical,
   slow and fast, and filter_ac meets its rows at the three corners and at
   four crossings (filter_ac, commit 97b4094 with these decks, schematic).
   opamp_ac at fast with R and C 20 % high still finds no operating point.

20.9 Model against transistors at slow in band 0
   At slow, where the search now keeps band 0 and trims to code 9, the
   settling run's phase step reads 23.50 % and the transistor cycles 23.54 %
   against the model, over the 20 % rows (loop, slow, commit 6e62f42,
   schematic and model), where band 1 at code 11 read 11.79 % before the
   loads. The lock error (13.32 ps), the lock-point bandwidth (8.22 MHz) and
   the peaking (0.61 dB) meet their rows. The cause is not found; the earlier
   gap at slow of pending row ``model_vs_loop_slow`` points the same way.

21. Threshold offsets and quadrature
------------------------------------

21.1 Threshold offsets
   ASAP7 has no mismatch models, so rouleau.mismatch gives every device of
   the blocks under study a threshold offset delvtrand, drawn when ngspice
   expands the device, from a gaussian of sigma A_VT / sqrt(W L) (Pelgrom,
   Duinmaijer and Welbers, "Matching Properties of MOS Transistors", IEEE
   Journal of Solid-State Circuits, 1989, section II). A_VT is taken as
   1.0 mV um, the design's own assumption since the kit gives none. A fin's
   gate width is its two sides and its top, 2 x 32 nm + 6.5 nm, so one fin at
   l = 20n has a sigma of 26.6 mV. The seed is the deck's first .option seed
   line, because ngspice keeps the first and the corner's header sets seed=1.
   Two inverters at mid supply read 0.027 and 0.636 V at seed 1, 0.639 and
   0.132 V at seed 2, and the same again at seed 1 (scratch deck, typical
   models). Every seeded bench takes its seeds in order from the fixed list
   1 to 20.

21.2 Offsets on the PFD and the filter
   The PFD's gates take nfin={wn} and l={len} from their subcircuit
   parameters, so their sigma is written as an expression that ngspice
   evaluates at each instance. A filter device with an inline $ comment
   failed with "unknown parameter ($)" once the offset stood before the
   comment, so such a comment now moves to a line of its own above the
   device.

21.3 Which spacing the quadrature row reads
   The ring's devices are large (256 to 384 fins at l = 40n to 60n), so their
   sigma is 1.0 to 1.2 mV, and its four phases ph0, ph2, ph4 and ph6 read
   only 0.41 ps at 3 sigma over 20 seeds. The row reads the outputs that the
   chip receives, the I-to-Q delay at the spines less a quarter period, on the
   rising and on the falling edges: 1.76 ps at typical (osc, typical, commit
   0767bb5's deck, schematic). Taken over all four spine edges the spacing
   reads 7.39 ps, since the buffer rises more slowly than it falls into the
   400 fF spine (21.9 against 18.0 ps) and the rising-to-falling spacings
   carry that duty-cycle error; the duty-cycle corrector is later work. Each
   seed is one 13-cycle run of the ring deck at the 3.2 GHz lock point, whose
   spacings settle within the first cycle, and the 20 seeds took 129 s of CPU
   at typical.

22. Hold drift
--------------

22.1 The bench
   Bench ``filter`` holds the pump in the loop's hold mode (hold high, UP and
   DN low, code 16) for 2 us after lock, with bias, pump, filter and the ring
   on fst and slw. Both ends of the locked control range come from the two
   bands either side of 3.2 GHz at Vd = 0, each end's control and local gain
   from ring runs within 50 mV of it, and the larger gain converts every
   drift. A 1 mS servo holds the control at the end's level until UP and DN
   fall and is released over 0.5 ns. One matched run and seeds 1 to 5 run at
   each end. The ring is held still with ph0 at vss, because a running ring
   would force 2 ps steps over 2 us, about 1000 times the cost; its starving
   gates still load fst and slw. The worst reads 0.026, 0.017 and 0.046 %
   at typical, slow and fast (filter, commits 5bcd138 and 13ae72f,
   schematic), in 2.2, 2.0 and 3.6 core-minutes.

22.2 The operating point under offsets
   The hold deck's operating point failed at typical, seed 1, at the low end,
   and converged with .nodeset on fst, slw, vcm and the summing nodes at the
   levels the servo sets. The common-mode sweep of ring_cm.sp starts at
   Vd = -0.5 V, and with a faulted filter its first operating point failed,
   which is no catch, so the bench runs the same deck as two sweeps out from
   Vd = 0.

22.3 The circuit fault
   The planted fault tests/faults/hold_sink_slip.patch takes the DN sink's
   hold switch's drain to xp in place of vcm, so in hold the sink keeps
   drawing its current from xp while the pump works as drawn in lock. Run on
   a patched copy, bench filter read 3.83, 4.11 and 7.84 % at typical, slow
   and fast (commit 5bcd138). Two other slips were dropped: the preset
   inverter's pull-up on vcm leaked too little at -40 C (0.0695 % at fast),
   and PMOS preset switches gated by preset stopped the operating point,
   which is no catch.

23. Reference spur
------------------

23.1 The bench
   Bench ``spur`` runs PFD, pump, filter and bias on transistors with the ring
   running in the kept band on fst and slw. Reference and feedback are
   400 MHz pulses through kit inverters. Band, control and trimmed code come
   from the path by which the loop bench starts its whole run, and the bench
   reads the control for 3.2 GHz and Kvco from its own ring runs within 50 mV.
   Each seed runs at feedback phases of -4 and +4 ps, and the net pump charge
   and the complex 400 MHz component of Vd are interpolated to the phase of
   zero charge. The component is the FFT of Vd over one whole reference
   period after a drift line, and the spur is 20 log10(Kvco A / (2 fref)).

23.2 A held input pair let the op-amp run open
   The first start held both op-amp inputs through switches, which shorts the
   integrator's input, so the op-amp with its offset ran open loop and the
   control moved 40 mV in 0.25 ns. The common mode is now held by a servo
   that drives equal currents into both inputs and leaves the difference to
   the integrator. It opens 20 ps before the first window.

23.3 A common-mode step recharges C2
   Stepping the held common-mode level inside one run recharged C2's common
   mode through R3 (232 ns), and the held current read the recharge (2.8 uA
   against 0.16 uA). Each held level is now set in a run of its own.

23.4 The ripple's drift
   A drift line through Vd at the window's ends moved with the ring's
   kick-back on the controls, and a joint fit of tone and line leaks every
   harmonic into the line. The rise is now the difference of the means of two
   whole reference periods, which no harmonic moves.

23.5 The start of the control
   The operating point once held fst and slw by .ic at vdd/2. C2 is open at
   DC, so C2's common-mode charge started a few mV from the op-amp's own
   output level (4.8 mV above vcm at slow). R3 then recharged it through the
   held inputs for far longer than the run: 608 nA against 1.0 nA (slow,
   diagnostic run on commit 64318a2, schematic). The held current read the
   recharge, and the settled level came out at -66 to -73 mV at slow and
   +165 mV at fast. A servo of 100 uA/V now holds fst - slw at the lock
   point through the inputs' difference until the release, and the CMFB sets
   the outputs' common mode. C2 now carries at most 2.9 nA of the held current,
   and the inputs settle at -1.73, -2.28 and -0.26 mV from vcm at slow,
   typical and fast (spur, commit 5f1a4c3, schematic). The seeds start from
   that level of the circuit without offsets, not from their own.

23.6 The ring's kick-back
   The ring's phases carry only their wire load, so the ring runs 1 to 2 %
   off 3.2 GHz and its kick-back on Vd (about 1.2 mV at eight times the
   ring) is not locked to the reference. It leaked into the 400 MHz bin, so
   Vd is now averaged over one ring period, read from a ring phase, before
   the FFT, and the tone is divided by sinc(fref Tr). With every phase
   loaded by a clkbuf as in the ring bench, the ring ran at 3.2007 GHz, but
   each run cost twice the CPU (slow, diagnostic run, schematic).

23.7 Results
   The worst of seeds 1 to 5 is given in the following table (spur, commit
   5f1a4c3, schematic).

   =========  ==========  ====  =================  =====================
   corner     spur (dBc)  seed  change a window    CPU (s)
                                earlier (dBc)
   =========  ==========  ====  =================  =====================
   slow       -89.01      1     -118.3 at worst    1055
   typical    -99.75      1     -98.7 at worst     1095
   fast       -101.71     5     -84.0 at worst     1470
   =========  ==========  ====  =================  =====================

   The earlier window takes its drift line from the read window, so the
   start stays out of the comparison. At fast the start of seed 1 still
   reaches into the earlier window, and at typical the two windows differ by
   up to 5.1 uV on ripples of 1.2 to 4.5 uV (pending row spur_settling).
   The -67.95 dBc read before at typical (commit 824d908) came from the old
   start and the leaked kick-back.

24. Static phase under offsets
------------------------------

24.1 Two attempts
   An earlier seeded loop bench, whose branch was not kept, read 29.98 ps at
   slow and -21.11 ps at typical. A second reading ran the loop bench's
   static-phase starts for seeds 1 to 10 at fast on the fit of a loop bench
   run (commit 0e76d18, schematic), each seed with its own start run and up
   to three pairs of starts moved toward its zero. Seven seeds read, with
   zeros from -8.86 to +2.36 ps at code 16 and from -18.82 to +13.70 ps at the
   trimmed code 11; seeds 3 and 9 never changed sign or read a slope of 0.46
   of the pump current, and seed 6 read 2.02. The offset filter settles 1 to
   33 mV from the lock point where the matched one settles within 0.02 mV,
   so a single correction by the shortfall leaves the ring off frequency and
   the phase ramps up to 20 ps a cycle in a start. Such a start reads no
   static phase. The reading took 38.8 core-minutes at fast, and it is not in
   the loop bench. The next attempt must iterate each seed's start control
   until it settles within 0.5 mV of the lock point, and fit its cost beside
   the pull-in at slow.

24.2 Starts in lock under offsets
   The third reading starts each seed from its own settled state. Probe runs
   with the PFD held off move the start control until the control lies within
   0.5 mV of the lock point and changed less than 0.5 mV over its last cycle;
   every static start then begins within 0.04 mV of it (loop, fast, commit
   0f83395, schematic). Each probe also gives the first error, so the first
   pair of starts brackets the zero where the earlier readings drifted 10 to
   13 ps before the first edge. Cause of the earlier failure: a single
   correction by the shortfall, and a start released at vdd/2. Fix: iterate
   the probe, and start it at its own common mode (24.3).

24.3 The common mode of the offset op-amp
   Released with fst and slw at vdd/2, an offset op-amp moved its outputs'
   common mode by up to 260 mV within a start (seed 3 at fast), and C2 carried
   the step to its inputs, where 2 Meg x C2 (about 30 us) holds it far beyond
   any start. The pump then sat well outside its window, and seed 3 read a
   charge of -107 aC per cycle at -3 ps. The reading's settling deck took the
   common mode as cm0 (vdd/2 by default, so the matched runs were unchanged),
   and each probe started where the last one ended. A 10 mV step moved seed
   1's zero by 0.1 ps.

24.4 The op-amp's common-mode loop runs out of range
   With seeds 3, 7 (at code 11) and 10 at fast the outputs' common mode does
   not settle: started at its own level it still moves 0.36, 0.10 and 0.93 mV
   a cycle at 597, 673 and 466 mV, against vcm = 367 mV (loop, fast, commit
   0aed573, schematic). At seed 3 the sense pair is fully switched (cd2 at 617
   mV, all of the 10 uA tail in Ncs) and vcmc sits at 314 mV against 317 mV at
   balance in the matched op-amp, so the common-mode loop has no authority
   left over the output stage. Its mirror and sense devices are of 2 to 8 fins
   (sigma 9 to 19 mV). These seeds reach no steady lock state in the deck, and
   the bench failed on them. At slow the same seeds 3 and 7 hold their common
   mode (390 and 405 mV). Not mended: the common-mode loop needs the range to
   absorb its devices' offsets.

24.5 The pump's imbalance under offsets
   The seeds that read give -25.36 ps at the trimmed code 11 (seed 8) and
   -12.30 ps at code 16 (seed 5) against the 10 ps row. At seed 8 the pump
   leaves about +150 aC of UP charge per cycle at zero error, and its charge
   slope is 1.37 times code x iunit. The codes use different unit cells (16
   one cell, 11 three), so their zeros differ by up to 16 ps for one seed.
   Cause not separated between the UP and DN mismatch over the reset overlap
   and the pump's standing offset currents; not mended.

24.6 Charge slopes beyond the reading's range
   Seeds 6 and 9 read charge slopes of 2.08 and 0.436 times code x iunit
   between their first two starts, outside the 0.5 to 2 that the matched
   reading accepts, so neither is read. The bias block carries offsets too, so
   each seed's pump current differs from the fitted iunit. At seed 9 the
   charge rose 6.3 to 6.9 aC/ps within each start and 4.5 aC/ps between them,
   so its charge depends on more than the cycle's error. At slow both read
   (slopes 1.52 and 0.57). Not mended.

24.7 Results and state
   At fast the reading reads seeds 1, 2, 4, 5 and 8, with zeros from -12.30
   to +2.02 ps at code 16 and from -25.36 to +2.56 ps at the trimmed code 11
   (loop, fast, commit 0aed573, schematic, 1443 s of CPU for the seeds). At
   slow, driven on the fit of a loop bench run, all ten seeds read, worst
   -29.96 ps at the trimmed code 9 (seed 8) and -12.92 ps at code 16
   (seed 5), in about 2300 s of CPU. At typical, driven the same way on the
   fit of the loop bench in the sign-off run on commit 64318a2, seven seeds
   read, worst +29.65 ps at the trimmed code 9 (seed 10) and -12.87 ps at
   code 16 (seed 5), with seeds 3 and 7 not settling (common mode at 444 and
   528 mV) and seed 9 reading a slope of 0.398, in 1838 s of CPU. Bench spur, with
   the ring on transistors, reads its seeds' balances at fast within 0.6 ps
   of these at seeds 1, 2 and 4 (section 23.7). An unread seed stops the
   bench, so every loop row would go unmeasured at fast, and the row is
   missed on the read seeds alone, so the reading was taken out of the loop
   bench again on the next commit. Commit 0aed573 keeps it.

25. Crossings and doubled wire loads
------------------------------------

25.1 The crossings
   make crossings runs each block's shortest bench at slow and -40 C, fast,
   125 C and 0.665 V, slow with R and C 20 % low, and fast with R and C 20 %
   high, and writes doc/records/crossings.txt. signoff refuses an --at
   parameter that a deck never uses, so a crossing whose passives a deck has
   none of is that corner itself and is listed as not run. On commit f3db5c2,
   before the wire loads, the op-amp in the filter found no operating point at
   fast with R and C 20 % high (a singular matrix at the op-amp's first
   stage), and its phase margin read 58.81 and 58.80 deg at the two other
   crossings against 60 deg. Every other block met its rows. The sweep took
   25.2 minutes of CPU on one core.

25.1.1 The crossings with the wire loads
   On commit 64318a2 the bias bench found no operating point at slow and
   -40 C, and the op-amp and filter benches none at fast with R and C 20 %
   high, though capacitors take no part in the DC solution: the loads move
   the solver's pivoting. The bias bench now ramps its supplies from zero, so
   its transient starts from a trivial point, bench filter_ac solves with
   KLU, and bench opamp_ac shunts every node with 3 Tohm (KLU has no noise
   analysis), which moves its phase margin by at most 0.003 deg where it
   converged before. On commit 6f3a3ff every block bench runs at every
   crossing, and only the op-amp's phase margin misses, 58.64 deg at fast,
   125 C, 0.665 V and at slow with R and C 20 % low (doc/records/crossings.txt,
   schematic). The sweep took 30.8 minutes on one core.

25.2 make wires
   make wires reruns every bench with rows at its corners with
   --at cwire=3e-16 and compares each row's margin with the sign-off run of
   the same clean commit, which make signoff stamps with commit.txt, because
   report.json names no commit. It ran on commit 64318a2 after that commit's
   sign-off run (doc/records/wires.txt, schematic), with the following
   results.

   * At slow the PFD fit deck of benches model and loop finds no late offset
     from 32 to 98 ps at which the wide flag rises, so both benches stop at
     slow and none of their rows has a 2x figure at any corner. Bench
     pfd_tran, with its own loads, still reads the late threshold at 40 ps
     there. The fit deck is written by Python and carries no wire loads of
     its own, so its nets see only the PFD's internal loads doubled. Not
     mended.
   * The PFD's early and late thresholds at fast fall from 20 to 15 ps,
     below the 20 ps row, and the early threshold at typical falls from 30
     to 25 ps.
   * The op-amp's phase margin falls by 0.2 to 0.3 deg, to 58.18 deg at
     fast against 60 deg (missed at 1x too).
   * Bench spur of that commit stops at slow and fast on its common-mode
     start, as at 1x (section 23.5, mended after).
   * Every other row moves by less than a fifth of its margin: the ring's
     band ends by 27 to 33 MHz, hold drift by at most 0.0013 %, quadrature
     by at most 0.014 ps, input common mode by at most 0.27 mV, and lock at
     typical from 7.87 to 4.09 ps.

   The sweep took about 95 minutes on three corners side by side, one bench
   after another, on a machine shared with other runs.


26. The filter's characterisation
---------------------------------

Bench char drives the filter, loaded by the ring on fst and slw, with ideal
current pulses, and reads the figures of merit of the loop filter paper
("Design of loop-filter for GHz-range charge-pump PLL", section II.3). The
readings of its definitions are stated in rouleau/char.py.

26.1 Pulses past the largest current at slow
   At slow, 10 uA pulses (code 16) never came within 5 % of their full step:
   fst ended 7 % short and the output common mode moved -7.5 mV (2.3 %).
   10 uA is past the filter's largest current at slow (6.75 uA), where the
   op-amp's output stage compresses about 0.1 V above vcm. The pulse,
   symmetry and hold runs now use 5 uA (code 8, the code the trim forces),
   under the largest current at every corner, and the long pulse is 80 ns.

26.2 Operating point with preset closed at fast
   At fast the operating point with preset closed failed (gmin and source
   stepping both failed, xp went to nan). Preset now closes at 1 ns, after
   the operating point, and the current staircase starts at 30 ns.

26.3 A synthetic staircase read low
   A synthetic staircase in tests/test_char.py read its plateaus 0.8 % low,
   because its output stepped on the same sample as the current and the read
   window ended there. The synthetic outputs now lag the current by 0.5 ns,
   as a real output does.

26.4 What the figures show
   The shortest pulse and period are set by the C1 pole (2 C1 R2 = 5.76 ns
   at typical), so the filter does not follow a single pulse within 5 % in
   less than 11 to 31 ns, against the paper's 1 ns on its GaAs filter. The
   loop does not need it to: the pump's pulses in lock are far below the
   loop's time constants, and the rows that judge the loop's response (the
   filter's transimpedance against H(s), bandwidth and peaking) are met.
   The symmetry figure lies at the run's integration error (0.0023 % against
   0.00079 % with a quarter of the step limit), so it is quoted as under
   0.01 %. At slow the largest current, 6.75 uA, is below the default code
   16 (10 uA); it bounds the current only with preset on, where the trim
   forces code 8. The same trains driven by the project's pump were not run.

27. The controller's flow
-------------------------

Bench flow takes pll_ctrl through the kit's stock OpenROAD flow scripts
(flow/pll_ctrl), with synthesis on the slow Liberty and the slow and fast
corners timed and repaired together with a 5 % derate.

27.1 A dropped exception that timed nothing
   The layout fault, a synchroniser's first flop left out of the crossing
   exceptions, first changed no figure. fb_clk had the same waveform as
   ref_clk with a 50 ps source latency, so the timer took the next fb edge,
   2500 ps after the launch, and the crossing passed. The 50 ps lag of fb
   behind ref in lock is now the clock's waveform (-waveform {50 1300}), and
   a crossing left out of the exceptions is timed 50 ps from edge to edge,
   so its setup slack turns negative (-0.215 ns at slow).

27.2 Handshake exceptions too broad
   The handshake word exceptions were first written from both clocks to the
   destination flops, which would have taken the hold check off the
   destination's own enable path into the same flops, a synchronous path.
   Each exception now starts from the source clock alone. This was found by
   reading the constraints before a run.

27.3 Run time
   Detailed routing takes about 60 % of the flow. At 40 % and 50 % core
   utilisation it took 745 s and 675 s of CPU against 606 s at 45 %, so 45 %
   with a placement density of 0.60 is kept. The whole flow takes about
   10 minutes and 16 CPU minutes on two threads, and runs twice in the
   sign-off run (the rows and the layout fault).

27.4 Worst slack per corner
   OpenROAD reports the worst slack of each corner only through
   sta::worst_slack_scene, so a hook after the final report writes
   6_corner_slack.rpt. The bench checks that its least slack matches the
   finish metrics within 0.5 ps, and that the routing DRC report's count
   matches the router's own.

28. The loop filter paper's stability bound
-------------------------------------------

The loop filter paper ("Design of loop-filter for GHz-range charge-pump
PLL", section II.2) bounds K tau2 for this filter with b and a (equations 10
and 11). Its equation 11 prints a = exp(-b / (f_i R2)), whose exponent is not
dimensionless. It is read as a = exp(-b / (f_i tau2)), the decay of the
third pole (s = -b / tau2) over one reference period, as in the sampled
analysis that the paper follows. With that reading equation 10 is exactly
the z = -1 root of the sampled loop, it matches the project's sampled-pole
bound to 1e-6 with the op-amp's pole left out, and it tends to Gardner's
bound as b grows. The K printed in equation 9 is smaller than the K of
equations 8 and 10 by ((b - 1) / b)^2, so the K of equation 8 is used;
with equation 9's K every ratio would be 0.952 times as large (b is about 41
at every corner). Gardner's series R C bound stays the tightest of the three
at every corner and rate (bench model at typical on commit d7a7ccf, and the
model's cold starts from the committed parameter files at slow and fast).

29. Power by block and supply pushing
-------------------------------------

29.1 Free runs off target from the ring bench's rows
   make power puts every block of the loop top on its own supply branch of
   the loop deck. Its first free runs, set from the committed ring rows,
   missed 3.2 GHz by +712 ppm at typical and +1432 ppm at slow, because those
   rows come from the ring bench (and at slow from an older commit), not the
   ring inside the loop. The bench now calibrates the control by free runs,
   as bench loop does, at most three, to within 300 ppm; a power figure moves
   by well under 0.1 % over that.

29.2 The fb initial condition of the loop deck
   Every run of the loop deck logs "IC on non-existent node - xpll.fb,
   ignored", because fb is a port of the loop top and the node is the deck's
   own fb. The line has been dropped in every run of bench loop and
   loop_whole. It is not mended, because the change moves the start of the
   sign-off loop runs; pending row loop_fb_ic.

29.3 Supply pushing
   make pushing finds the 3.2 GHz lock point as the oscillator bench does and
   runs the ring bench there at vdd and at vdd +- 10 mV, with the controls
   following the supply (vdd/2 plus the filter's common mode read at each
   supply), because the filter's output sits on vcm = vdd/2. The ring is
   pushed by 7.0 to 7.8 MHz/mV, four to five times its control gain, since
   the ring runs on the raw supply (doc/records/supply_pushing.txt, commit
   ea4dc7d, schematic). With the controls held fixed the pushing reads 3 to
   5 % higher.

30. Noise budget
----------------

30.1 The detector's operating point at fast
   The budget holds the PFD's UP and DN output stages at their switching
   points and sweeps their inputs in a DC run. At fast the detector had no
   operating point: dynamic gmin, true gmin and source stepping all failed,
   with a singular matrix on a thermal node of the split's output inverter,
   and the model bench stopped (model, fast, commit 8730e9d). It fails even
   with both stages left free, and node sets from a transient of the same
   deck did not help. A 1 Gohm shunt from every node to ground
   (.option rshunt) gives the operating point at every corner and moved
   the UP stage's output noise at typical by 0.01 %.

30.2 The divider's driver off its switching point
   The divider had no operating point either, so its driver's input was
   held at vdd/2 from node sets of a short transient, where its output
   stood at 0.253 V at typical and 0.484 V at slow, off the 0.35 and
   0.33 V middle, so its noise was read off the edge. With the same shunt
   its input is now swept as the PFD's are, to 0.347, 0.339 and 0.358 V at
   typical, slow and fast; its share rose from 0.092 to 0.123 ps at slow
   (model, commit 8730e9d against e8fb1de).

30.3 ngspice's plot names
   ngspice numbers the plots of every analysis in one sequence, and the
   budget's decks write plot noise1, so they destroy the DC sweeps' plots
   before the noise analysis.

30.4 Results
   The jitter from 100 kHz to 200 MHz at 3.2 GHz reads 1.430, 1.637 and
   1.109 ps at typical, slow and fast against 5 ps (model, fitted to
   schematic runs; model bench runs on commit e8fb1de, and the same
   figures in the sign-off run on commit d97628d). R3, the zero's
   resistor, gives the largest share at every corner, 0.92 to 1.13 ps, then
   R1 with R2 and the ring. The ring's sensitivity at slow was fitted with
   a residual of 46 fs against under 1 fs at typical and fast; the cause
   is not found, and the ring's share at slow, 0.78 ps, carries that error. The
   budget's runs take 131 to 180 s of CPU a corner.

31. Sign-off run time on a slower machine
-----------------------------------------

31.1 Time-outs
   The run of .ci/run on a fresh clone of commit d97628d, alone on an
   8-core machine, ended SIGNOFF FAIL: benches osc and spur, which run at
   nice 5 so that the loop's pull-in keeps whole cores, reached their
   60-minute time-outs at typical and fast, osc at its 19th of 20 quadrature
   seeds. Every other row read as before. The load stood at 16 to 18 on
   the 8 cores through the bench phase. patience = 2 now doubles every
   time-out; no figure, row or limit changes with it.

31.2 Where the time goes
   make test took 6373 s: 5105 s for the benches side by side and 1209 s
   for the four faults, of which the flow's fault took 18 minutes on its two
   threads. The CPU of each bench is in doc/records/run_times.txt. The same
   benches need about twice the CPU of the run on commit 21a0e94 (loop 4045
   to 5769 s a corner against 2432 to 3273 s), and bench model alone takes
   1383 s of CPU here against 811 s there, of which the noise budget takes
   150 to 200 s; so this machine is about 1.5 times slower a core, and the
   rest is the sharing of 8 cores by about 17 processes. The benches need
   about 580 core-minutes, 73 minutes of 8 cores at full use, so the
   60-minute budget cannot be met here by scheduling alone (pending row
   run_time). The largest shares are the loop (about 250 core-minutes),
   spur (about 110) and model (about 90).

31.3 The run on commit 84ecc73
   The run of .ci/run on a fresh clone of commit 84ecc73, with the locked
   limits beside it, ended SIGNOFF OPEN after 3271 s of make test: 2522 s for
   the benches side by side and 718 s for the four faults
   (doc/records/run_times.txt). Two things changed since 31.2. Row
   reference_spur now reads bench loop, so no row reads bench spur and the
   sign-off run no longer runs it (about 110 core-minutes in 31.2). And the
   machine was faster: loop, model and osc took 0.56 to 0.61 times the CPU of
   the run on commit 340619c. The benches that print their CPU took
   279 core-minutes; pfd_tran, pump_cm, opamp_ac and filter_ac print none and
   ran about 14 minutes of wall time between them; the faults' CPU is not
   recorded. So make test held the 60 minutes on this machine and missed the
   45 aimed at; on the machine of 31.2 the same benches would take 1.6 to
   1.8 times the CPU. No fixed reference run gives the machine's speed yet
   (pending row run_time).
