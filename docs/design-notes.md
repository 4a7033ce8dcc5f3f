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

## 3. cmp_vh tripped 30 mV early at the fast corner
- Seen: the VH comparator's delay bench at fast gave SET 42 ns before RAMP reached VH; the macro at fast ran at
  2.53 MHz at code 16 with the ramp's peak 30 mV below VH (ramp bench, fast, overshoot_peak_mv = -29.7).
- Cause: the class-A stage's PMOS was sized so that it tripped before the mirror-loaded stage reached its balance
  point; the mirror stage's output rests only about 0.18 V below VDD at fast, inside the class-A device's threshold.
- Fix: in progress (second pass on the comparators).

## 4. Transient runs of the macro stopped with "Timestep too small ... node vdd"
- Seen: 1 to 3 of 10 mismatch samples at each corner stopped at the moment cmp_vl switched (ramp bench, code 29 and
  2), the same time on every rerun; gear and trapezoidal integration, itl4 = 50, gmin and abstol changes did not
  help in general (one case each passed, others did not).
- Cause: the comparators' internal nets carried no capacitance but the devices' own, so the switching event was too
  stiff for the integrator.
- Fix: an estimated wire load of 2 fF on every internal net of both comparators (which a schematic should carry
  anyway); the failing case then ran. The bench also has 100 pF of supply decoupling behind its 1 ohm source.

## 5. The first DCHG pulse after power-up is not always a discharge
- Seen: start_us read 0.05 us at typ (ramp bench, code 16): the latch gave DCHG pulses at 0.15–0.24 us while the
  ramp stood at 0.18–0.25 V and the comparators' bias was still rising.
- Cause: at power-up the SR latch's state is set by whichever comparator wakes first; cmp_vh's output can be high
  briefly before its bias settles.
- Fix (measurement): the first discharge is the first DCHG pulse after the supply reaches 90% that begins with the
  ramp above the middle of its window (vref * 11/16); tested with a glitch after t90. The glitch itself stays a
  known behaviour of the latch at power-up (a DCHG pulse before the first ramp), listed in the datasheet.
