<!-- ========================================================================
     README.md: rouleau-clock overview, results and commands
     ======================================================================== -->

# rouleau-clock

rouleau-clock is a 3.2 GHz integer-N clock generator IP for the PHY of a wide
stacked-memory interface, designed on the ASAP7 0.7 V FinFET predictive models.
A 400 MHz reference and a feedback divider of 7, 8 or 9 give 2.8, 3.2 or
3.6 GHz. The analog blocks are hand-written SPICE subcircuits, the control
logic ``pll_ctrl`` is synthesisable SystemVerilog, and a real-number
SystemVerilog model of the loop closes around that same logic for use in a
chip team's own simulations.

The loop is a type-II, third-order charge-pump PLL whose filter is a
differential active second-order filter: the pump drives an op-amp's virtual
ground through R1 and R2, R3 with C2 sets the zero, and C1 sets the third pole.
The filter drives complementary fast (fst) and slow (slw) control voltages
about one common mode, vcm = vdd/2. After each band search the controller
trims the pump current so that the closed-loop bandwidth at the control where
the loop locks stays near 7.5 MHz at every rate and corner.

## 1. Results

SUMMARY_PARAGRAPH

<!-- summary table begin -->
<!-- summary table end -->

The figure of every row at every corner, marked model or schematic with the
run that made it, and the tuning curves, lock transient, phase noise, power
by block, filter characterisation and integration notes, are in the
datasheet (doc/datasheet.rst).

## 2. Commands

The sign-off command `signoff`, installed on the design machines, is a tool
this project needs: it runs the project's benches at the corners of the
specification and holds each figure to its limit. Only a run whose last line
reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that
failed stands in `signoff/pending`, which CI prints.

Two commands do the work. Each installs the Python packages it uses (numpy,
pytest).

| command | needs | prints |
|---|---|---|
| `make main` | Python 3.11, Icarus Verilog 13 | the model's cold start at typical through pll_ctrl at N = 7, 8 and 9, as a table of band, pump code, lock time and final phase error (about 15 s) |
| `make test` | the above, ngspice 45, Verilator, the ASAP7 kit in `$PDK_ROOT`, OpenROAD with its flow scripts in `$FLOW_HOME` (default /opt/orfs/flow), Yosys, KLayout and `signoff` | the measurement tests, then `signoff run` on each configuration in signoff/: every row's figure at every corner, the faults caught, and a last line SIGNOFF PASS, OPEN or FAIL (106 minutes on 8 cores in the run on commit d97628d, over the 60 allowed: pending row `run_time`) |


One bench at one corner runs with `make BENCH CORNER=slow` (benches: osc, loop,
model, divider, logic, char, ring_tran, ring_cap, pfd_tran, divider_tran,
pump_dc, pump_tran, pump_cm, bias_op, opamp_ac, filter_ac, filter_preset,
filter, spur, loop_behavioural, loop_whole), and `make flow` takes the
controller through the OpenROAD flow alone. `make crossings` and `make wires`
run the sweeps of section 6.5, and `make pushing` and `make power` the ring's
supply pushing and the power by block; each writes its record in doc/records.
The model runs on its own with `make cold_start CORNER=slow NSEL=2` and
`make from_state`. The whole transistor loop from calibrated lock, which
sign-off runs at typical alone, runs at any corner with
`make loop_whole CORNER=slow`, which also sets the model beside it in
doc/records (`make compare` redoes that part from a run folder). The
controller is synthesised alone with `make logic_synth`. `make plots_from`
draws the datasheet's plots from a sign-off run's folders.

The run times quoted here are from the stock ngspice 45 build, which CI runs.

## 3. Block diagram

```
             +-----+ up,dn  +------+ xp,xn  +-----------------+ fst,slw +-----------------+ ph0..ph7
 ref ------->| pfd |------->| pump |------->| filter + opamp  |-------->| ring + band bank|---+
             +-----+        +------+        +-----------------+         +-----------------+   |
                ^ fb           ^ iref          ^ vcm, vbn                   ^ band[3:0]        |
                |              |               |                                              v
                |           +------+           |                         clkbuf I (ph0), Q (ph2),
                |           | bias |-----------+                         dummies on ph1, ph3..ph7
                |           +------+                                              |
                |                                                                 v  400 fF spines
                +---------------------- divider /7 /8 /9 <------------------- clki
```

## 4. Blocks

Each block is one subcircuit in `spice/`. The filter (`spice/filter.sp`) is the
level above the op-amp, and `spice/pll.sp` is the loop top.

| block | file | ports |
|---|---|---|
| phase-frequency detector | spice/pfd.sp | ref fb en up upb dn dnb wide vdd vss |
| charge pump | spice/pump.sp | up upb dn dnb hold fup fdn icp4..icp0 iref vcm xp xn vdd vss |
| op-amp | spice/opamp.sp | inp inn outp outn vcm vbn vdd vss |
| loop filter | spice/filter.sp | xp xn preset vcm vbn fst slw vdd vss |
| ring oscillator | spice/ring.sp | fst slw band3..band0 ph0..ph7 vdd vss |
| feedback divider | spice/divider.sp | clk nsel1 nsel0 rst fb vdd vss |
| bias | spice/bias.sp | en iref vbn vbp vcm vdd vss |
| clock buffer | spice/clkbuf.sp | in out vdd vss |
| loop top | spice/pll.sp | ref bias_en pfd_en preset hold fup fdn rst nsel1 nsel0 band3..band0 icp4..icp0 clki clkq fb wide vdd vss |
| loop controller | rtl/pll_ctrl.sv, rtl/ctrl_*.sv | listed in the controller datasheet (doc/pll_ctrl.rst), section 2 |
| loop model | model/pll_model.sv, model/pll_*.sv | the blocks above in real numbers, closed around pll_ctrl |

The pump takes vcm as the dump node of its steered currents, and the filter
takes vbn to bias its op-amp; both ports come from the bias block.

Resistors and capacitors are ideal elements scaled by the corner parameters
rscale and cscale (+-20 % at the slow and fast corners), since the kit has no
passive devices.

## 5. Control logic and model

The controller runs the start-up sequence from reset: bias, filter preset, a
band search of four binary steps and a fifth window on the other bracketing
band, a pump trim over a window at Vd = 0 and a window forced toward the lock
point, 512 reference cycles each, and acquisition.
It declares lock after 256 reference cycles with no wide pulse and exact
counts, holds the pump and keeps its codes when a reference edge is missing,
relocks on a rate change, and raises cal_fail when calibration cannot
succeed. Its ports, its eight APB3 registers and its clock crossings are given
in tables in the controller datasheet (doc/pll_ctrl.rst).

The real-number model has one module a block in model/, fitted to the
transistor benches at each corner by bench ``model``, and runs in Icarus
Verilog around the real controller. Its blocks, parameters, assertions,
runners and hooks are described in the model datasheet (doc/model.rst). A
fitted parameter file for each corner is kept in tests/cases, each naming the
run that wrote it.

## 6. Result details

The figures below come from the sign-off run of `make test` (`signoff run
signoff/pll.toml`) on commit 2c16b0b, run as CI runs it (`.ci/run` on a fresh
clone with an empty HOME and the stock ngspice 45), at the three corners of
the specification: typical (tt, 0.70 V, 25 C), slow (ss, 0.665 V, 125 C, R and
C +20 %) and fast (ff, 0.735 V, -40 C, R and C -20 %). No layout exists, so
every transistor figure is from schematic netlists. The run ends SIGNOFF
OPEN. Every row is met at every corner where it applies except the op-amp's
phase margin at fast (58.73 deg against 60 deg), and that row and the rows
not built yet stand in `signoff/pending` with their reasons.

### 6.1 Closed loop

Bench `loop` runs the loop in the specification's two-run form, with the
model fitted at the same corner in the same bench. Every transistor run uses
the pump code that the model's cold start at N = 8 chose after trim (9, 11 and
11 at typical, slow and fast). At typical the whole transistor loop is run for
40 reference cycles from calibrated frequency lock with a 100 ps phase error
(the whole run). At slow and fast ten reference cycles are run on transistors
alone from the same start (the ten cycles). At every corner the settling run
has the PFD, pump, filter with its op-amp and bias on transistors, and the
ring and divider fitted to ring runs at the corner. It pulls in from the
preset state in the band kept for 3.2 GHz, takes a 100 ps reference phase step
and a 0.25 % reference frequency step from lock, and reads static phase where
the net pump charge per cycle crosses zero, from short starts either side of
the balance, at code 16 and at the trimmed code. The figures are given in the
following table (schematic, and model where the figure compares the two).

| figure | typical | slow | fast | limit | run |
|---|---|---|---|---|---|
| pump code after trim (model's cold start, N = 8) | 9 | 11 | 11 | | bench loop |
| phase error, largest of the last 20 cycles (row lock) | 9.76 ps | 12.55 ps | 14.53 ps | at most 20 ps | whole run at typical, settling run at slow and fast |
| settling run's pull-in, largest error of the last 20 cycles | 14.05 ps | 12.55 ps | 14.53 ps | at most 20 ps | settling run |
| pull-in from the preset state, cycles run (model within 20 ps after) | 368 (316) | 614 (540) | 156 (123) | | settling run, model |
| ring edges per reference cycle against N = 8, last 10 cycles | 0 | 0 | 0 | 0 | whole run, ten cycles |
| cycles of the last 10 whose pump charge has the wrong sign | 0 | 0 | 0 | 0 | whole run, ten cycles |
| supply power in lock at 3.2 GHz, loop and buffers | 5.49 mW | | | at most 20 mW at typical | whole run |
| static phase without mismatch, code 16 / trimmed code | -0.31 / -0.31 ps | -0.25 / -0.20 ps | -0.19 / -0.17 ps | magnitude at most 10 ps | settling run |
| model against transistors, phase and frequency step (rows phase_step_match, frequency_step_match) | 11.72 % | 11.79 % | 4.53 % | at most 20 % | worst of the two below |
| settling run against the model, phase step / frequency step | 4.72 / 3.25 % | 11.11 / 5.95 % | 2.74 / 3.17 % | | settling run, model |
| transistor cycles against the model, 100 ps start | 11.72 % | 11.79 % | 4.53 % | | whole run, ten cycles, model |
| lock point of the transistor loop and the ring's local gain there | -45.9 mV, 1.83 GHz/V | +151.9 mV, 1.07 GHz/V | +10.6 mV, 2.07 GHz/V | | bench loop |
| fitted loop's bandwidth / peaking at that lock point | 7.25 MHz / 0.84 dB | 7.23 MHz / 0.66 dB | 7.98 MHz / 1.08 dB | 6 to 10 MHz, at most 1.5 dB | project rows |

A step figure is the error of the loop gain or of the zero's frequency that
the model's response shows against the transistors', each identified by a
least-squares fit of a linear sampled loop to both responses, taken as the
larger over the smaller value less one, plus two standard errors of the fit.
A 20 % error in either parameter in either direction reads above 20 %
(tests/test_steps.py and tests/test_settle.py). The segments and the model
beside them are recorded in doc/records/settle-CORNER.txt, from an earlier run
at code 16 (not rewritten by this run). Static phase with the stated threshold
offsets (row static_phase) is not run yet; the matched pump cancels its own
charge, so the figure above is the project's row static_phase_matched.

The whole run at slow and fast is a make target (`make loop_whole`), run once
at each on commit dc851d0 at code 11 and recorded with the model beside it in
doc/records/model_vs_loop-CORNER.txt: 21.77 and 12.33 ps over the last 20 of
40 cycles, count and sign errors 0 (schematic). At fast the model stays within
1.5 ps of the transistors from the same frequency. At slow the transistor loop
pulls in faster than the model and the two end 15.9 ps apart, which is not
explained yet (pending row `model_vs_loop_slow`).

### 6.2 Transistor benches

The figures of the other transistor benches are given in the following table
(schematic, same run).

| figure | typical | slow | fast | limit | bench |
|---|---|---|---|---|---|
| lowest frequency of the slowest band (band 15, Vd = -0.3 V) | 1.597 GHz | 0.955 GHz | 2.613 GHz | at most 2.8 GHz | osc |
| highest frequency of the fastest band (band 0, Vd = +0.3 V) | 5.180 GHz | 3.781 GHz | 6.741 GHz | at least 3.6 GHz | osc |
| least overlap of adjacent bands in 2.8 to 3.6 GHz | 17.2 % | 10.0 % | 24.1 % | at least 3 % | osc |
| largest adjacent band step | 9.7 % | 13.3 % | 6.3 % | | osc |
| Kvco over the lock points of 2.8, 3.2 and 3.6 GHz | 1.60 to 1.88 GHz/V | 1.04 to 1.44 GHz/V | 1.73 to 2.33 GHz/V | | osc |
| divider count error at N = 7, 8, 9 and across every nsel change | 0 | 0 | 0 | 0 | divider |
| divider clock reached, 1.1 times band 0 with the filter at its top rail | 6.07 GHz | 4.40 GHz | 7.89 GHz | | divider |
| PFD wide flag, feedback 100 ps early / late / aligned | 1 / 1 / 0 | 1 / 1 / 0 | 1 / 1 / 0 | 1 / 1 / 0 | pfd_tran |
| PFD wide threshold, feedback early / late | 30 / 30 ps | 45 / 45 ps | 25 / 25 ps | 20 to 50 ps | pfd_tran |
| op-amp phase margin in the filter netlist, ring on fst and slw | 70.0 deg | 78.0 deg | 58.7 deg (missed) | at least 60 deg | opamp_ac |
| filter transimpedance against H(s), 0.1 to 20 MHz | 0.70 %, 1.60 deg | 1.54 %, 3.47 deg | 0.51 %, 0.87 deg | 3 %, 5 deg | filter_ac |
| settled shift of the op-amp input common mode in lock, ring on fst and slw | 10.0 mV | 10.1 mV | 10.6 mV | at most 30 mV | pump_cm |

The oscillator bench runs the ring with the controls about the common mode
that the bias, the idle pump and the filter set at each Vd (+1.4, +5.5 and
-1.9 mV at the 3.2 GHz lock points), with the loop's wire stand-in and the
bank started at its settled level. At slow it keeps band 0 for 3.2 GHz, the
band nearer Vd = 0 on its own tuning rows, where the controller's search
keeps band 1. The op-amp's margin at fast fell from 71.0 deg when bench
opamp_ac took the filter netlist with its preset switches in place of a
network drawn in the bench (design notes, section 19.7; pending row
`pll:spec:opamp_phase_margin`). The rows from the divider onward are the
project's own, from the readings of the plan and of the first loop (Design
review, DR-12 to DR-21).

### 6.3 Loop model and controller

Bench `model` fits the model's blocks at each corner, writes the parameter
file and runs the model from reset through `pll_ctrl` at N = 7, 8 and 9. The
trim reads the ring between a window at Vd = 0 and one forced toward the lock
point, so that the bandwidth is held where the loop locks. The bandwidth and
peaking are those of the fitted loop at the code that the trim chose and at
the ring's local gain at each rate's lock point. The figures are given in the
following table (model, fitted to schematic runs at the corner, same run).

| figure | typical | slow | fast | limit |
|---|---|---|---|---|
| lock from reset within 20 ps, N = 7 / 8 / 9 | 5.65 / 5.68 / 5.68 us | 6.22 / 6.29 / 6.26 us | 5.08 / 5.24 / 5.29 us | at most 10 us |
| closed-loop bandwidth after trim, N = 7 / 8 / 9 | 7.22 / 7.25 / 8.15 MHz | 7.35 / 7.23 / 7.46 MHz | 7.27 / 7.98 / 7.91 MHz | 6 to 10 MHz |
| peaking after trim, N = 7 / 8 / 9 | 0.84 / 0.84 / 0.77 dB | 0.66 / 0.66 / 0.65 dB | 1.16 / 1.08 / 1.09 dB | at most 1.5 dB |
| pump code after trim, N = 7 / 8 / 9 | 9 / 9 / 11 | 10 / 11 / 11 | 10 / 11 / 11 | |
| K tau2 over its sampled-loop bound, worst rate | 0.046 | 0.041 | 0.047 | at most 1 |

Every bandwidth lies inside 6.6 to 9.0 MHz, 10 % inside both edges of the
row. The controller's self-checking bench (bench `logic`) runs 125 cases
around the model from the committed parameter files, with no failure in that
run; with the case files written with the wire loads three relock checks at
slow stand listed as misses (design notes, section 20.7), and its
Icarus reset test finds no unknown output. Verilator's lint with -Wall reports
nothing. Both planted faults are caught: the missing-reference flop moved to
the rising edge of fb fails the logic bench, and a decimal slip in C1 raises
the peaking above its row.

### 6.4 Run time

In the run of `.ci/run` on a fresh clone of commit d97628d, alone on an
8-core machine, `make test` took 6373 s: 5105 s for the benches with every
corner side by side and 1209 s for the four faults. That is over the 60
minutes allowed and the 45 aimed at (pending row `run_time`). Benches osc and
spur reached their 60-minute time-outs at typical and fast in that run, and
every bench's time-out is now doubled. This machine takes about 1.5 times
the CPU of the one that ran commit 21a0e94 in 3503 s, and the benches need
about 580 core-minutes here (design notes, section 31). The times of every
bench at every corner are in doc/records/run_times.txt, and the core-minute
budget is in the design notes (doc/notes.rst, section 14.6).

### 6.5 Parasitics and mismatch

Every local net of every block carries 0.15 fF (the corner parameter cwire),
the ideal R and C keep their +-20 % spread, and mismatch is a threshold
offset of each device of 26.6 mV a fin at l = 20n, falling with the square
root of fin count and gate length (design notes, section 21), drawn at the
fixed seeds 1 to 20. The figures below come from the schematic netlists with
the wire loads, from the sign-off run of `make test` on commit 64318a2 except
where a row names another run. They are given in the following table.

| figure | typical | slow | fast | limit | run |
|---|---|---|---|---|---|
| quadrature, I to Q at the spines, 3 sigma over 20 seeds (row quadrature, stretch) | 1.77 ps | 1.96 ps | 1.60 ps | at most 3 ps | osc |
| frequency drift 2 us after UP and DN fall, worst of both lock ends and seeds 1 to 5 (row hold_drift) | 0.026 % | 0.017 % | 0.046 % | at most 0.2 % | filter |
| reference spur, worst of seeds 1 to 5 (row reference_spur) | -99.75 dBc | -89.01 dBc | -101.71 dBc | at most -35 dBc | spur, commit 5f1a4c3 |
| static phase without mismatch, worse of codes 16 and trimmed (row static_phase_matched) | 0.44 ps | 0.77 ps | 0.22 ps | at most 10 ps | loop |
| lock error / power, whole run | 7.87 ps / 5.50 mW | | | 20 ps / 20 mW | loop |
| lock time from reset, worst rate (model) | 5.64 us | 6.30 us | 5.40 us | at most 10 us | model |
| bandwidth / peaking at N = 8 after trim (model) | 7.24 MHz / 0.84 dB | 7.05 MHz / 0.68 dB | 7.28 MHz / 1.16 dB | 6 to 10 MHz, 1.5 dB | model |
| op-amp phase margin in the filter | 69.76 deg | 77.76 deg | 58.45 deg | at least 60 deg | opamp_ac |

Static phase under offsets (row static_phase) is not printed by the loop
bench. Three readings are recorded in the design notes (section 24). The
third read 5 of 10 seeds at fast, worst -25.36 ps, 7 of 10 at typical, worst
+29.65 ps, and all 10 at slow, worst -29.96 ps, against 10 ps, so the row stands in `signoff/pending` beside the
two causes found, the pump's imbalance and the op-amp's common-mode range
under offsets. The spur bench's start was mended after that run, so the
spur row comes from its own runs (design notes, section 23). The planted slip
of the DN sink's hold switch raises the drift to 3.8 to 7.8 % and fails row
hold_drift.

`make wires` reran every bench with rows with the wire loads doubled on
commit 64318a2 and compares each margin with that commit's sign-off run
(doc/records/wires.txt, schematic). At slow the PFD fit deck of benches model
and loop then finds no late threshold, so those two benches stop there, and
the PFD's thresholds at fast fall from 20 to 15 ps, below their row. Every
other row moves by less than a fifth of its margin (design notes, section
25.2). `make crossings` runs each block's shortest bench at the crossings of
the ranges (doc/records/crossings.txt); with the wire loads every block bench runs at every crossing, and only the
op-amp's phase margin misses, 58.64 deg at fast, 125 C, 0.665 V and at slow
with R and C 20 % low, against 60 deg.

## 7. Documents

- doc/datasheet.rst: the datasheet, with the results table at every corner,
  the tuning curves, lock transient, phase noise by source, power by block,
  the filter's characterisation against its paper and the integration notes.
- doc/pll_ctrl.rst: the controller datasheet, with its ports, registers,
  sequence and clock crossings.
- doc/model.rst: the loop model datasheet, with its blocks, parameters,
  assertions, fits and results.
- doc/design_review.rst: the findings of the plan's reviews, of the first
  landed loop's review and of the review of the logic and the model, and the
  test or run that covers each.
- doc/notes.rst: design failures met on the way, with cause and fix.
- signoff/pending: every row, block and fault not met or not built yet.
- doc/plots: tuning curves (oscillator bench), the lock transient at typical
  (loop bench) and the phase noise by source (the noise budget of bench
  model), each drawn by `make plots_from` from the sign-off run that its
  title names, and the routed controller (`make flow_plot`, bench flow on
  commit ecaaa1b).
- doc/records/phase_noise-CORNER.txt and doc/records/supply_noise.txt: the
  noise budget's phase noise by source at each corner and the supply noise
  that matches the device jitter, written by `make plots_from` from the same
  run.
- doc/records/supply_pushing.txt and doc/records/power.txt: the ring's
  supply pushing (`make pushing`) and the supply power by block in lock
  (`make power`).
- doc/records/crossings.txt: each block's shortest bench at the crossings of
  the corner ranges (`make crossings`, commit 6f3a3ff, with the wire loads).
- doc/records/wires.txt: every row's margin with the wire loads doubled
  against the sign-off run of the same commit (`make wires`, commit 64318a2).
- doc/records: block bench figures at one corner (`make records`), the model
  beside the whole transistor loop cycle by cycle at each corner
  (`make loop_whole`), the settling run's segments with the model beside
  them (bench loop), and each bench's time in the sign-off run.
