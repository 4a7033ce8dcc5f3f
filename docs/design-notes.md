# rowramp — design notes

Each design failure met while building rowramp, with its cause and its fix. Figures name the run that made them;
all are from the schematic (no block is drawn yet).

## 1. The kit's NMOS mirrors follow their drain voltage (Early voltage about 3 V at l = 2 um)
- Seen: the first trim DAC (plain 2u/2u NMOS legs from the IREF diode) moved its whole output by about 8% between
  VDD = 1.08 and 1.32 V (DC runs of the core, development bench).
- Cause: sg13_lv_nmos has an Early voltage of about 3 V at l = 2 um and 4–7 V at l = 4–8 um; a leg draining into a
  node that follows VDD (the PMOS reference diode of the DAC, the comparators' bias diodes) carries the supply into
  every current.
- Fix: every NMOS leg (the IREF diode itself, the legs to the DAC reference, IBL and IBH, and the 1:4:36 mirror of
  ramp_mirror) has a wide-swing cascode, biased by an rhigh resistor into a diode; the DAC's steering switches are
  cascodes whose gates sit at a VDD-referenced line (PGC), so every DAC unit sees Vsd of about 0.25 V whatever VDD
  does. The charge source P2 (8u/10u, Early voltage about 66 V) is not cascoded: its headroom at 1.08 V is 0.35 V.

## 2. The DAC's gate line settles in microseconds, not in 0.2 us
- Seen: after the supply ramp, the charge current reaches 1% of its final value after about 2.4 us and 0.05% after
  3.5 us (core power-up bench, typ; 2.3/3.2 us slow, 2.6/3.7 us fast). The macro's periods settle to 0.05% after
  about 4.3–4.6 us (ramp bench, settle_us, all corners).
- Cause: the unit sources are long (2u/18u) for matching (sigma 0.44% a unit, DR3), so the gate line of 155 units
  and the 72-unit reference diode holds about 24 pF; at power-up it rises with VDD through the gate capacitance and
  only the 10 uA reference leg pulls it down by 0.5 V (slew, about 1.2 us), then the diode's time constant
  (C/gm, about 0.4 us) finishes the settling. The plan's tau <= 0.2 us (DR7) assumed a 10 pF line and gm/Id of 5,
  which the unit current of 0.14 uA cannot have with a 2 um wide unit.
- Standing: the start-up row (end of the first discharge within 3 us) is met at every corner (1.6–1.9 us); the
  benches run 8 us and measure only settled periods. The architecture's "bias settled <= 1.0 us" budget is not met;
  a slew assist on the gate line is the open fix (docs/design-review.md, DR7).

## 3. Both comparators tripped before balance (cmp_vh 30 mV early at the fast corner)
- Seen: the VH comparator's delay bench at fast gave SET 42 ns before RAMP reached VH; the macro at fast ran at
  2.53 MHz at code 16 with the ramp's peak 30 mV below VH (ramp bench, fast, overshoot_peak_mv = -29.7). The VL
  comparator's offset bench then showed the same fault, smaller: -3.3 mV at typ, -7.4 mV at fast (an early trip).
- Cause: in each, the class-A stage's input device and its current-source load were not a ratio of the mirror
  stage's devices and currents (cmp_vl: the NMOS 2x the mirror diode, 14 uA at balance, against a 2 uA load), so
  the class-A output flipped before the mirror stage balanced, by an amount that moved with the corner.
- Fix: the class-A input device is k fingers of the mirror's diode (same finger, same L) and its load is k times the
  mirror stage's balanced half-current, mirrored from the same bias: it flips exactly when the mirror stage
  balances, at every corner. Systematic offset now +0.16 to +0.66 mV (cmp_vl) and +0.21 to +0.98 mV (cmp_vh)
  on the offset benches at 0.1 V/us, most of it the delay at that slope; the macro at fast runs at 2.24 MHz.

## 4. Transient runs of the macro stopped with "Timestep too small ... node vdd"
- Seen: 1 to 5 of the ramp bench's 69 runs (3 corners, codes 2/16/29, 10 mismatch samples at codes 2 and 29)
  stopped as a comparator switched, at a time that repeats on a rerun of the same run but moves to other runs with
  any change of options: gear or trapezoidal integration, itl4 = 50, vntol/abstol, gmin, a smaller maximum step
  each rescued some runs and lost others. The kit resistor model (r3_cmc) printed "V(i,c) voltage is greater than
  specified by vmax" for the comparators' loads, whose body was VSS while their terminals sat near VDD.
- Cause: the step control let the comparators' small internal nets and the resistor models' internal nodes take
  large steps up to a switching event, where Newton then found no solution as the step shrank.
- Fix: (a) an estimated wire load of 2 fF on every internal net of both comparators (a schematic should carry it
  anyway); (b) the comparators' load resistors sit in an n-well at VDD (body VDD), which keeps them inside the
  resistor model's range; (c) the ramp bench integrates with gear, reltol 1e-4, chgtol 1e-16 and rshunt 10 GOhm
  (at most 70 pA on any node, 0.003% of Ichg). With (a) and (b), 5 of 69 runs still stopped; with rshunt too, 3;
  with chgtol as well, none (signoff sim signoff/rowramp.toml ramp, all corners, 69 runs). The cost is time: about
  36 CPU-s a run instead of 21.

## 5. The first DCHG pulse after power-up is not always a discharge
- Seen: start_us read 0.05 us at typ (ramp bench, code 16): the latch gave DCHG pulses at 0.15–0.24 us while the
  ramp stood at 0.18–0.25 V and the comparators' bias was still rising.
- Cause: at power-up the SR latch's state is set by whichever comparator wakes first; cmp_vh's output can be high
  briefly before its bias settles.
- Fix (measurement): the first discharge is the first DCHG pulse after the supply reaches 90% that begins with the
  ramp above the middle of its window (vref * 11/16); tested with a glitch after t90. The glitch itself stays a
  known behaviour of the latch at power-up (DCHG pulses before the first ramp), listed in the README.

## 6. The comparators cannot yet have both the planned speed and the planned offset
- Seen (block benches, schematic, benches/blocks/cmp_v*_delay.sp and cmp_v*_offset.sp, 10 samples a corner):
  cmp_vl td(VL) from the nominal VL 3.25 ns typ, 3.23 slow, 3.24 fast (plan 2.5/3.0/2.5 ns) with offset 3 sigma
  5.6/4.3/7.5 mV (plan 3 mV) at 63 uA (plan 55); cmp_vh td(VH) 6.2/6.9/5.3 ns (plan 6/7/7 ns) with offset 3 sigma
  6.1/5.8/7.6 mV (plan 2 mV) at 30 uA (plan 18). Every size tried for cmp_vl kept td x slope + 3 sigma near
  26-27 mV of ramp; the VL tap moves 4-6 mV at the crossing (ramp bench, vl_tap_dev_mv; plan 1 mV). In the
  circuit, from RAMP crossing the nominal level to the steering gate PH, td(VL) is 3.58 / 3.74 / 3.48 ns and td(VH)
  5.57 / 6.44 / 4.70 ns at code 16, typ / slow / fast (ramp bench, td_vl_ns and td_vh_ns, in .ci/run).
- Cause: the first preamp's pair must be large for offset, and its gate capacitance both slows it and kicks the
  2 pF tap; the later stages' small pairs dominate the offset unless the preamps have more gain, which costs speed.
- Standing: the locked undershoot and overshoot rows are met at every corner on the schematic (worst 27.4 and
  5.2 mV, fast, code 29), but under mismatch the undershoot reaches 34.6 mV and the overshoot 12.3 mV (fast,
  code 29, 10 samples; the review's own rows for these, DR6, are not built yet). Open: a lower-capacitance first
  stage or kickback cancellation, more tap capacitance, and the comparators' current against the 170 uA row.

## 7. A broken circuit gave no figures at all, so the planted fault could not be caught
- Seen: with cmp_vh's inputs swapped (tests/faults/cmp_vh_inputs_swapped.patch, a patched copy, `signoff sim
  signoff/rowramp.toml ramp --corner typ --samples 0`), the circuit ran near 88 MHz but benches/measure.py exited 1
  ("no discharge from the top of the ramp"): every row of the run read "not measured", an error rather than a miss.
- Cause: the measurement printed all figures or none; the start time, which that circuit has not got, took the
  frequency down with it.
- Fix: each ramp figure is measured on its own; one that cannot be measured is not printed and its own stderr line
  says why, and only a record of which nothing can be measured exits 1. The same copy then gave 87.6 MHz and
  oscillates_typ missed, so the fault is caught (signoff run, faults: 1 of 1 passed). Tested in tests/test_measure.py.
