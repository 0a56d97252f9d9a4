<!-- ========================================================================
     README.md: rouleau-clock overview, results and commands
     ======================================================================== -->

# rouleau-clock

rouleau-clock is a 3.2 GHz integer-N clock generator IP for the PHY of a wide
stacked-memory interface, designed on the ASAP7 0.7 V FinFET predictive models.
A 400 MHz reference and a feedback divider of 7, 8 or 9 give 2.8, 3.2 or
3.6 GHz, with a loop bandwidth near 8 MHz. The analog blocks are hand-written
SPICE subcircuits; the control logic (SystemVerilog) and the real-number loop
model are not built yet.

The loop is a type-II, third-order charge-pump PLL whose filter is a
differential active second-order filter: the pump drives an op-amp's virtual
ground through R1 and R2, R3 with C2 sets the zero, and C1 sets the third pole.
The filter drives complementary fast (fst) and slow (slw) control voltages
about one common mode, vcm = vdd/2.

## 1. Block diagram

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

## 2. Blocks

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

Resistors and capacitors are ideal elements scaled by the corner parameters
rscale and cscale (+-20 % at the slow and fast corners), since the kit has no
passive devices.

## 3. Results

The figures below come from schematic runs (no layout exists) of the benches
named, at the typical corner (tt, 0.70 V, 25 C); `signoff run` repeats them at
slow and fast. The loop bench starts the whole transistor loop at the lock
point fitted from the oscillator and runs 80 reference cycles from a 100 ps
phase error.

| figure | value | limit | run | from |
|---|---|---|---|---|
| phase error, largest of the last 20 cycles | 3.8 ps | at most 20 ps | loop bench, typical | schematic |
| ring edges per reference cycle against N = 8, last 10 cycles | 0 | 0 | loop bench, typical | schematic |
| cycles whose pump charge has the wrong sign, last 10 (10 judged) | 0 | 0 | loop bench, typical | schematic |
| supply power in lock at 3.2 GHz, loop and buffers | 5.48 mW | at most 20 mW | loop bench, typical | schematic |
| lowest frequency of the slowest band (band 15, Vd = -0.3 V) | 1.598 GHz | at most 2.8 GHz | osc bench, typical | schematic |
| highest frequency of the fastest band (band 0, Vd = +0.3 V) | 5.194 GHz | at least 3.6 GHz | osc bench, typical | schematic |
| least overlap of adjacent bands in 2.8 to 3.6 GHz | 17.2 % | at least 3 % | osc bench, typical | schematic |
| largest adjacent band step | 9.8 % | | osc bench, typical | schematic |
| Kvco at 3.2 GHz (band 4) | 1.29 GHz/V | | osc bench, typical | schematic |

Rows of the specification that are not built yet (the model's rows, static
phase, spur, hold drift, jitter, the logic and its flow) are listed with their
reasons in `signoff/pending`.

## 4. Commands

The sign-off command `signoff`, installed on the design machines, is a tool
this project needs: it runs the project's benches at the corners of the
specification and holds each figure to its limit. Only a run whose last line
reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that
failed stands in `signoff/pending`, which CI prints.

On a fresh machine with ngspice 45, the ASAP7 kit in `$PDK_ROOT` and `signoff`,
two commands do the work. Each installs the Python packages it uses (numpy,
pytest).

```
make main    # the whole transistor loop at typical, then its results table
make test    # measurement tests, then signoff run on each configuration in signoff/
```

One bench at one corner runs with `make BENCH CORNER=slow` (benches: osc, loop,
ring_tran, pfd_tran, divider_tran, pump_dc, pump_tran, bias_op, opamp_ac,
filter_ac, filter_preset, loop_behavioural).

## 5. Documents

- doc/design_review.rst: the findings of the plan's review and the test or run
  that covers each.
- doc/notes.rst: design failures met on the way, with cause and fix.
- signoff/pending: every row, block and fault not met or not built yet.
