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
