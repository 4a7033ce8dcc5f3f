# rowramp — design notes

Each design failure met while building rowramp, with its cause and its fix. Figures name the run that made them and
say whether they come from the schematic or from the extracted core (the ramp core is drawn, layout/ramp_core.tcl;
the ladder, comparators and latch are schematics with estimated wire loads). Notes 1-7 were written before the core
was drawn, on the schematic; where a later fix changed their standing, a line says so.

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
- Standing then: the start-up row (end of the first discharge within 3 us) is met at every corner (1.6–1.9 us); the
  benches run 8 us and measure only settled periods. The architecture's "bias settled <= 1.0 us" budget is not met;
  a slew assist on the gate line is the open fix (doc/design_review.rst, DR7).
- Later: the slew assist is built (trim_dac.sch; note 10). It removes the slew (the charge current is within
  1% after 1.3-1.9 us instead of 2.3-2.6 us, extracted core, core power-up bench, note 10); the last approach is the line's own
  time constant (C/gm of the 72-unit diode, about 0.4 us with the extracted line's 27 pF), which a one-way assist
  cannot shorten, so 0.05% still takes 2.4-3.3 us. The ramp bench now runs 6.5 us instead of 8.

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
  ramp above the middle of its window (vref * 11/16); tested with a glitch after t90. The glitch itself stayed a
  known behaviour of the latch at power-up.
- Later: the glitch is designed out (note 11): the latch starts in the charging state, and the ramp bench counts
  DCHG pulses before the first discharge (early_dchg_pulses), held at 0 by the project's rows
  no_dchg_before_first_ramp (code 16, three corners) and no_dchg_before_first_ramp_mismatch (codes 2 and 29,
  10 samples at each corner).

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
- Later: closed (note 9).

## 7. A broken circuit gave no figures at all, so the planted fault could not be caught
- Seen: with cmp_vh's inputs swapped (tests/faults/cmp_vh_inputs_swapped.patch, a patched copy, `signoff sim
  signoff/rowramp.toml ramp --corner typ --samples 0`), the circuit ran near 88 MHz but benches/measure.py exited 1
  ("no discharge from the top of the ramp"): every row of the run read "not measured", an error rather than a miss.
- Cause: the measurement printed all figures or none; the start time, which that circuit has not got, took the
  frequency down with it.
- Fix: each ramp figure is measured on its own; one that cannot be measured is not printed and its own stderr line
  says why, and only a record of which nothing can be measured exits 1. The same copy then gave 87.6 MHz and
  oscillates_typ missed, so the fault is caught (signoff run, faults: 1 of 1 passed). Tested in tests/test_measure.py.

## 8. A ramp that stopped, and a run that aborted, still passed
- Seen: benches/measure.py took every figure only up to the last rising DCHG edge. A record whose periods settle and
  whose ramp then runs away to VDD (at 6.1 us of 8, synthetic, tests/test_measure.py) read 2.000 MHz and 5 mV of
  overshoot, and range_low_end passed. benches/trim.py accepted any ngspice log with no line starting with "Error";
  an aborted transient prints "doAnalyses: TRAN: Timestep too small ..." and "tran simulation(s) aborted", still
  exits 0 after .control, and wrdata keeps the partial data.
- Cause: no check that the data reach tstop or that the oscillation lasts to the end; the peaks stopped at the last
  edge; the log check looked only for "Error".
- Fix: ramp.sp writes tstop into params.txt and measure.py requires it. A record that ends before tstop (relative
  1e-6) fails whole; when the last rising edge is more than 1.5 mean periods before the end, every per-period figure
  is not measured; undershoot and overshoot run to the end of the data. trim.py also fails on "timestep too small"
  and "simulation(s) aborted" anywhere on a line. The new tests fail on the old measure.py (run against the
  previous commit's file in a scratch copy: the dying ramp printed freq_mhz = 2 with exit 0) and pass on the new.

## 9. The comparators closed over mismatch (note 6)
- Seen (schematic, ramp bench, 10 samples, fast, code 29, the comparators of note 6): undershoot up to 30.1 mV and
  overshoot up to 14.4 mV; cmp_vl's first tail had 21 mV of headroom at slow against the 50 mV rule (DR5).
- Cause: in cmp_vl, slope x delay plus the tap kick left no room for offset, and the third stage's slew from rest was
  the largest single delay (0.77 of 2.73 ns); in cmp_vh the small input pair, and a first-stage rhigh load whose gain
  fell to 2.2 at fast, let the later stages set the offset.
- Fix: cmp_vl: a built-in threshold, its input M1 9 fingers of 3u/0.5u against M2's 8, so RST trips 6-7 mV above the
  tap (the ramp's minimum is the trip level less slope x delay: the delay-compensating threshold of the plan); the
  third stage at 30 uA; the pair at L = 0.5u with MB at 0.25 uA/um (first-tail headroom 50.8 mV at slow); every mirror
  with the same L on both sides (MT3 and MP7 at 1u, like MB). cmp_vh: the pair doubled, 17 fingers of 1.5u/1.5u
  against 16 (it trips 1-3 mV below VH), 12 uA into rppd loads. Offset sigma at fast: cmp_vl 1.51 mV (was 3.1),
  cmp_vh 1.34 mV (was 2.6) (offset block benches, 10 samples).
- Attempts not kept (block benches): cmp_vl MN5/MN6 at 2u/0.5u (sigma 2.4 mV, +0.45 ns); a wider 32u pair (headroom
  38 mV, +0.28 ns, tap kick 7 mV); cmp_vh mirror loads at 2u/0.5u (no change in offset, +4 ns); the pair doubled with
  rhigh loads (7.7 ns at slow); a 33/32 VH shift (overshoot 8.4 mV worst in the macro).
- Standing: on the extracted core, every corner, codes 2 and 29, 10 samples (`signoff run signoff/rowramp.toml` in
  .ci/run, the run of the README's table): undershoot at most 22.3 mV, overshoot at most 6.2 mV. The block benches are
  sign-off benches now (cmp_vl_delay, cmp_vh_delay) with the plan's budgets as rows.

## 10. The slew assist did nothing on the extracted core
- Seen: with the first assist (a 9-unit sensor against a sink of half its current, a 15 uA leg), the core's charge
  current settled to 0.05% in 1.3 / 2.3 / 2.6 us (typ / slow / fast) on the schematic, but in 3.4 / 2.8 / 3.9 us on
  the extracted core, no better than no assist; the gate line PG overshot its target by 30-50 mV (core power-up
  bench benches/blocks/core_powerup.sp by `signoff sim` in a scratch configuration naming the extracted core, and
  the same deck with PG, SN and EN saved, typ / slow / fast).
- Cause: the sense node SN ran from the sensor (in a row below the unit array) to its sink and inverter (in the bias
  rows at the bottom): 254 fF of wiring, charged by well under 1 uA, so the assist let go about 0.2 us late while PG
  fell at about 1.2 V/us.
- Fix: the sensor's sink, its cascode, the inverter and the switch moved into two rows beside the sensor (SN 132 fF);
  the sink cut to a quarter of the sensor's current at the target (two 0.25u/2u units in series) so the assist lets
  go about 45 mV above the target, and the leg to 10 uA: the charge current within 1% after 1.62 / 1.33 / 1.93 us
  and within 0.05% after 2.85 / 2.39 / 3.31 us (typ / slow / fast; the same power-up bench by `signoff sim` on the
  final layout's extraction, build/layout/ramp_core.sim.spice); PG overshot its target by 9-18 mV in the trial of
  this sizing on the previous extraction. The rest is the line's own time constant (note 2).

## 11. A DCHG pulse at 0.13 us in some mismatch samples
- Seen: the new row no_dchg_before_first_ramp_mismatch missed in 4 of 60 runs (sample 5 at typ and fast, codes 2 and
  29; schematic): DCHG went high at 0.13 us, with the supply at 0.72 V, for 80 ns.
- Cause: at that supply cmp_vh's SET pulsed high (its class-A stage's load is the bias-dependent device, so an
  unbiased cmp_vh drives SET high) while cmp_vl, not yet working, held RST low; the latch set. Sizing the latch to
  start reset (QB's pull-up 3u against Q's 2u) did not help: the SET pulse came after the latch had resolved.
- Fix: an arming pair in the latch (ramp_latch.sch): two cross-coupled inverters with gate capacitors that start
  unarmed (A = 0, AB = 1), AB holding Q low through a NOR3 whatever SET does, armed by the first real reset (RST high
  while RAMP < VL) until the supply goes away. Sample 5 then gives no pulse (the SET pulse at 0.13 us is ignored, the
  pair arms at 0.22 us), and the row is met in all 60 runs on the extracted core.
- Also seen: with a 5 us supply ramp instead of 0.2 us (signoff sim ... --at trise=5u --at tstop=10u, code 16,
  three corners, before the arming pair), 1-3 DCHG pulses came before RAMP first reached 0.70 V; each began with RAMP
  at the VH tap of that moment (0.51-0.68 V, the bench's reference rising with the supply): real ramp cycles at the
  rising reference, not glitches. The rows use the 0.2 us supply ramp.

## 12. The measurement missed the first discharge of a VH comparator that trips below VH
- Seen: early_dchg_pulses, first defined to the ramp's first rise through VH = vref * 7/8, was not measured in 3 of
  20 typ and 7 of 20 fast runs once cmp_vh trips 1-3 mV below VH by design (note 9): the ramp peaks just under VH.
- Fix: pulses are counted up to the first discharge from the top of the ramp, the first rising DCHG edge at which
  RAMP stands above the middle of its window (vref * 11/16), as start_us takes it. Tested (tests/test_measure.py) with
  a pulse whose ramp is above the middle and below VH.

## 13. Magic's rhigh was no device in LVS, and a meandered rhigh read back as one wide shorted device
- Seen: `signoff extract` reported "rhigh: 0 in the layout"; the generator's meander (snake 1, 6 x 31 um) extracted
  from GDS as l = 378.6 um, w = 22.4 um with both ends on one net.
- Cause: Magic writes rhigh without EXTBlock (111/0) and nSD (7/0), and reads GDS cell by cell, so the marks must sit
  in the resistor's own cell; the meander's marks merged its segments.
- Fix: layout/res_marks.py adds both marks inside each resistor cell (grown 0.18 um, closed over 0.2 um, which also
  cleared EXTB.b); each long rhigh is straight segments of the generator in series with Metal1 jumpers, which LVS
  merges to the schematic's l.

## 14. RAMP was coupled to PH by 65 fF
- Seen: the first extraction gave 64.9 fF from RAMP to PH and 36.1 fF to T4: a 78 fC kick on 3 pF is about 26 mV at
  every phase edge.
- Cause: the RAMP spine ran 145 um beside the PH and T4 spines at 0.3 um.
- Fix: the switch rows beside the capacitor, the RAMP spine placed last with a 1.2 um gap and VSS as its only
  neighbour, and RAMP's tracks with an empty track on each side: 2.7 fF to PH, 31 fF of wiring on RAMP in all
  (Magic, capacitance only; the schematic estimated 30 fF).

## 15. The extracted core made every macro run six times slower
- Seen: the ramp bench at typ took 149 s with the core as extracted, against 26 s on the schematic (one run, 6.5 us).
- Cause: the extraction holds every unit as its own device (227 DAC units, 30 mirror units, 74 tied-off dummies):
  453 PSP devices where the schematic's m made about 100.
- Fix: layout/sim_netlist.py (make extracted) drops the dummies whose four terminals are one net and merges parallel
  units into m, keeping every capacitor; the macro benches simulate that (signoff/rowramp.toml, extracted =), 84
  devices, 37 s a run. The DAC step, which reads the units one by one, stays on the unmerged extraction
  (signoff/ramp_core.toml).
- Also: DRC's M1.b failed on a 0.15u-wide sink device (the generator's narrow contacts); the sink is two 0.25u units
  in series instead.

## 16. A code that turns trim bits on upsets the DAC for about 4 us
- Seen: in one transient of the macro (typ, sample 1 of the trim bench's header, extracted core; scratch deck in
  build/, not a bench) with the trim bits stepped 16 -> 31 at 4.2 us, the periods after the step read 681, 611,
  378, 371, 386, 394, 398, 399.4, 400.1, 400.4 ns against the settled 400.6 ns: within 0.05% only 9 periods
  (3.6 us) later. The step back 31 -> 0 settled in 4 periods (624.2 ns) with no excursion. The DAC's PGC line
  (the steering switches' gate level) jumped from 0.505 V to 0.725 V at the step and was still at 0.62 V 1.2 us
  later; a 2 pF capacitor from PGC to VDD (tried in a scratch copy of the netlist) did not remove it.
- Cause: a bit that turns on pulls its complement TkB from VDD down to PGC through the inverter's NMOS, whose source
  is PGC; PGC is held only by the MBP diode against a 1 uA sink, so the charge lifts it, the on-switches (cascodes
  on PGC) close, the unit drains rise towards VDD and pull the 27 pF gate line PG through their gate-drain
  capacitance; PG then recovers with its own time constant (note 2).
- Effect: none on any row of the specification (the macro runs at one code from power-up, and in the product the
  code is set once, from non-volatile memory, before the converter uses DCHG); but the tester's search changes the
  code live, and a count that began 2 periods after such a step would read up to about 0.3% off.
- Fix (in the logic): the trim logic skips 9 whole periods after applying a code (after the partial one to the first edge), not 2, before it counts
  (rtl/rowramp_trim.sv: counting runs from the 10th to the 74th DCHG edge); a count then takes 74 periods and a
  search about 230 us. The periods 9 and 10 after the worst step are within 0.12% and 0.05%, so what is left in a
  64-period count is below 0.005%. A circuit fix (PGC from a low-impedance buffer, or the inverters' low rail
  apart from the switches' gate line) is open (doc/design_review.rst, R4-1).
- Later: a circuit fix (a regulated PGC, note 30) settled every step within 2 periods but was not kept for its CI
  cost; the logic's 9-period skip stands.

## 17. The d_cosim run cannot share an ngspice session with the characterisation
- Seen: with a d_cosim instance (Icarus) in the circuit, any second analysis in the session (an op before the
  transient, or a resume after a stop) printed "This VVP simulation has already run and can not be reused", and the
  second run's data stopped where the first ended (scratch decks in build/, ngspice-45).
- Cause: d_cosim's Icarus library runs one simulation per process.
- Fix: the count (benches/count.sp) is an ngspice process of its own. The design review's DR1 asks for one mismatch
  draw for the model and the transistors; the kit draws each device in parse order from the header's seed, so
  the count deck carries the characterisation deck's macro, sources, loads and fixture in the same order, with the
  trim bits from bridges instead of sources (no kit device). Both decks print the same two devices' draws
  (cmp_vl's input device M1: delvto and factuo; the DAC's fixed units: delvto) and the trim bench fails unless
  they are equal. Within the characterisation's own session, alter and reset keep the draw: the DC table taken
  with a reset before each code and the one taken with alter alone were equal to the last digit (typ, sample 1).

## 18. The model: what the period equation leaves out, and how well the model follows the transistors
- Seen: a first model that took the time RAMP spends above VH and below VL as fixed (the code-16 values) and scaled
  the charge and discharge times by the DAC law missed the transistors by up to 0.24% at typ and 0.80% at fast
  (code 2, from code 16; a scratch analysis of the ramp bench's nominal runs in the previous CI run, extracted
  core); the excursion times move with the slopes (above VH: 2.7, 3.6, 4.0 ns at codes 2, 16, 29, typ) because a
  comparator's offset is a voltage and its delay a time.
- Fix: the model (model/rowramp_model.sv) takes each comparator as a trip level (the tap, its kickback at the
  crossing and the comparator's offset) and a delay to the steering phase plus a changeover time, fitted at two
  codes from transients of the macro with real switching; the charge current at every code is a DC table from
  the same session.
- First check (the first version of the fit: codes 8 and 24, parts timed at the taps; a hand run of the trim
  command on the previous CI run's typ sample-1 header and netlist, extracted core): the fit at codes 8 and 24
  within 0.008%; the model's frequency at codes 14 and 16 within 0.006% and 0.009% of that sample's ramp-bench
  runs in the previous CI run's trim bench; the count at the searched code 14 read 3185 tck against the model's
  3184.25.
- As built (codes 4 and 24, parts timed 10 mV inside the window, note 20): the model's period within -0.104% to
  +0.050% of the count's at the searched code, 3 corners x 10 samples (CI run on 9f314ff, model against the
  extracted core). A trip offset and a delay are fitted from two slopes and trade against each other: VOS_L 6.7 mV
  and TD_H 3.1 ns in the first fit (typ sample 1), 3.2 mV and 5.7 ns in the final one (typ nominal, the CI run's
  model bench), while both fits gave the periods within 0.1%: only their sum at a slope is well set.

## 19. The transistor count read 65 periods in some runs
- Seen: in the first CI run with the count (typ, samples 3 and 6 of 10), the trim logic counted 3254 and 3242 tck
  where the run's own DCHG waveform gave 64 periods of 500.65 ns (3204) and 498.6 ns (3191): model_err_pct read
  -1.55% and -1.58%, and freq_err_pct -1.66% and -1.30%, against a model within 0.1% in the other runs.
- Cause: a bench fault, not the logic's: the adc_bridge that hands DCHG to the co-simulated logic passes an unknown
  (x) for the 60 ps that DCHG spends between its thresholds; a tck edge that fell inside it (at 23.805 us in
  sample 3, logged by a scratch copy of the count top) carried x through the two-flop synchroniser, the edge
  detect read x as no edge, and the count ran one period long.
- Fix: benches/logic/count_top.sv hands the logic DCHG as a flop would resolve such a sample (x read as 0, so the
  edge is seen one tck later), as a real synchroniser's first flop does; the RTL is unchanged.

## 20. The characterisation failed where RAMP never reached VH
- Seen: in the same CI run, 9 of the 30 trim runs stopped with "RAMP does not pass VL, VH, VH, VL, VL in turn"
  (benches/model_params.py): in those samples the VH comparator trips so far below VH (its offset, design note 3)
  that RAMP's peak stayed 0.1-1 mV under the VH tap (0.69875 V against 0.69973 V, typ sample 5, code 8).
- Fix: the parts of the period are timed at levels 10 mV inside the window (VH - 10 mV, VL + 10 mV), which RAMP
  always crosses, and the fit takes the turn's distance from the tap from there (benches/model_params.py's text).
  The same 21 runs that had passed gave model errors within 0.11% with either fit.
- Also: the model's error was largest where the fast corner's codes (5-11) lay below the lower characterised code
  (8), -0.11% at code 5: the characterisation now runs at codes 4 and 24, which bracket every code the trim landed
  on (5 to 23).

## 21. The model hung, or did not compile, in Icarus
- Seen (scratch benches of model/rowramp_model.sv, Icarus 13): an associative array of the names read (bit
  seen[string]) did not compile; a case statement on a string took its first item whatever the string (seen by the
  logic bench's writer in a small test); and the event loop hung at one instant, growing past 17 GB, when a
  delay of 0.3 ns was taken as "interrupted" because $realtime - start fell short of it by rounding.
- Fix: names are looked up by string comparison into a bit array; the loop's wait is a fork of the delay, which
  sets a flag when it completes, and the input events, so no time is compared. A line with text after its value now
  stops the model too (it was read and the rest ignored).

## 22. The trim logic's flow: an overfull core and a clock tree over the fanout limit
- Seen (flow/run.py, scratch runs): placement stopped with the first core at 114% (about 820 cells, 13,186 um2
  placed); with CTS_BUF_DISTANCE = 100 the clock root drove 16 buffers against the library's fanout limit of 8;
  routing took about twice as long on the platform's own tracks, which are off the cells' grid (one run each,
  2 threads: 329 s wall and 540 CPU-s against 158 s and 231 CPU-s; both route clean with positive slack).
- Fix: a 220 um die with a 180 um core (the power ring wants 100 um or more); CTS_CLUSTER_SIZE = 8 and
  CTS_BUF_DISTANCE = 50; tracks at 0.48 um x and 0.42 um y on Metal1-5 (flow/make_tracks.tcl). The CI run on
  9f314ff: routed with 0 violations, setup and hold slack positive at both corners (README).

## 23. CI did not fit a smaller machine: where the CPU went, and what changed
- Seen: the whole .ci/run cost about 19,300-21,000 CPU-s (doc/design_review.rst, CI time), past the 10,000 that a
  2-core machine can spend inside CI's 120 minutes. Measured one run at a time on the previous settings (scratch
  runs of the decks that `signoff sim` wrote, typ, 1 thread, /usr/bin/time):
  - ramp bench, code 16: 39.3 CPU-s for 6.5 us; 84% of it in the device loads (PSP through OSDI), 12,651 timepoints,
    of which about half steps under 50 ps at the comparators' edges, and steps of at most 1 ns everywhere else;
  - the count (d_cosim): 125 CPU-s for the first 12 us. The tester clock is not the cost, as had been thought: the
    same run with a 10 MHz clock took 125.4 s. Any XSPICE instance is: the deck with the co-simulated logic and its
    bridges removed took 76 s, and with only the adc_bridge left 103 s (+50% timepoints; 41 against 61 s with the
    settings below). Even one digital inverter connected to nothing costs the same (68 s): with any event-driven
    instance in the circuit, ngspice-45 takes about four times as many steps under 10 ps at the comparators' edges.
    The bridge is needed to hand DCHG to the logic, so that cost stays;
  - the characterisation's DC table: 32 operating points, each of which failed plain Newton and gmin-stepped (about
    930 iterations, 0.6 s a point); not the extraction's floating nets (tying them down changed nothing): the
    schematic core gmin-steps just the same.
- Fix, in three parts:
  - integration: gear, reltol 1e-4, chgtol 1e-15, steps of at most 5 ns (was chgtol 1e-16 and 1 ns), in the ramp,
    characterisation and count decks. Against the old settings at typ, code 16 (ramp bench, extracted core; reference
    run at reltol 1e-5, chgtol 1e-17, steps of 0.25 ns: 2.04738 MHz, undershoot 14.401 mV): old 2.04740 MHz,
    14.396 mV, 39.3 CPU-s; new 2.04752 MHz (+0.006%), 14.379 mV (-0.017 mV), 23.3 CPU-s; limits 0.02% and 0.2 mV.
    The whole ramp bench (69 runs) then met every row with the figures of the previous CI run within 0.01 MHz and
    0.1 mV (`signoff sim signoff/rowramp.toml ramp`, 1,328 CPU-s against 2,112). Tried and not kept: trapezoidal
    with 5 ns steps (19.6 CPU-s, exact at typ) gave 486 ns periods where every other setting gives 530.5 ns at fast,
    code 2, sample 8: a numerical mode, not the circuit; reltol 2e-4 (16.1 CPU-s, +0.012%) stopped with "timestep
    too small" in 3 of 96 runs (the whole ramp bench and the drift bench's held-code runs); chgtol 1e-14 stopped the
    same way at typ; maxord 1 cost three times as much;
  - DC tables by one DC sweep of a code source (benches/char.sp, benches/dac.sp): the trim bits are behavioural
    bench drivers of the code (bench sources through 1 kOhm, as before), so each point starts from the one before:
    1.3 s for 32 codes against 20 s, the same currents to 5 digits (dac bench, typ, schematic core). Not in every
    sample: over the trim bench's 29 characterisations the sweep took 2-84 s (mean 19 s), and in the slow ones every
    point still gmin-stepped, from its neighbour too and with up to 500 Newton iterations allowed; sweeping in
    eighths of a code with the bits moving gradually did not help (typ, sample 3). Not run down; a suspect is a
    node that rests in a high-gain region at DC (the slew assist's sense inverter);
  - the count: the logic applies the code at 15 ns, before the supply has risen (it used to at 255 ns, after it), and
    co-simulates only the code as output (busy, done and error stay in Icarus and reach count.txt). With the new
    settings, a step that ngspice rejected right after the logic changed an output sent the co-simulation's time
    backwards ("Error: time reversal ... in Icarus Shim VPI", at 255 ns and, after the first change, at the end
    of the count); with no output changing after 15 ns it did not happen again. The run stops 2 us + 76 model
    periods after the start (was 80). The count is unchanged: 3216 tck at typ (previous CI run: 3216).
- Also: the characterisation now alters, never resets, so its draws are printed before its first and after its last
  analysis, and the trim bench fails unless they agree (DR28; tests/test_trim.py).
- CPU by bench before and after: doc/design_review.rst, "CI time".

## 24. The trim bits broke the kit's antenna rule
- Seen: the kit's antenna deck on the core reported Ant.b on Metal3 up to TopMetal2 at 17 gates, cumulative ratios
  250-932 against 200: the trim-bit nets T0-T4 run about 190 um of Metal3 and a Metal4 spine to the steering
  inverters' and dump switches' gates, with no diffusion on the net.
- Fix: each row's Metal3 track on a trim bit now ends 0.75 um past its last gate, and the rest of the track joins it
  over a short Metal5 bridge, so the long metal reaches no gate until Metal5 is etched. Worst ratio on those nets
  69 (dump-switch row), worst anywhere 98 (PH/PHB at the charge switches), via ratio 2.2 against 20; no new device,
  no schematic change. Antenna diodes were tried and not kept: the kit's LVS counts dantenna as a device, so each
  would have to be in the schematic too. `make antenna` runs the deck on every drawn cell in CI
  (layout/antenna.py judges the report; tests/test_antenna.py).

## 25. ND ran beside PB
- Seen: ND (the discharge mirror's output, switched onto RAMP every period, 0.3 V swing) ran its Metal4 spine 54 um
  at 0.3 um beside PB, the charge pair's gate line: 9.1 fF between them (Magic extraction, capacitance only).
- Fix: ND's spine sits between VSS's and an empty track, 24 um from PB: C(ND-PB) 0.17 fF; C(ND) in all rose from
  197 to 212 fF (its tracks run 24 um further), ND-RAMP 2.0 to 3.0 fF, ND-PHB 2.6 to 4.7 fF. The DAC step is
  unchanged (1.468% at typ); the nonlinearity at fast, code 2 rose from 0.387% to 0.429% (ramp bench, the old and
  the new extraction, the same settings), against 1%. Left: ND's tracks run the width of the cascode rows beside
  NCAS's (82 fF).

## 26. The model turned an unknown or unbiased macro into a fast clock
- Seen: with TRIM = x, IREF <= 0 or VREF <= 0 the model's slope was 0 or its wait +-inf, DCHG toggled every 5-12 ns
  and a search against it ended done with no error; NaN or infinite inputs left RAMP NaN for good.
- Fix: the model stops on an unknown or high-impedance trim bit, a bias at or below zero or not finite, or a
  non-physical slope or trip order: DCHG = x and RAMP held, until an input changes; it resumes from the held RAMP in
  the phase it stopped in. The logic benches pass the logic DCHG's last known level, since an x through the
  synchroniser keeps the watchdog from firing in simulation (silicon has no x). Logic-bench cases trim_unknown,
  iref_zero and vref_zero (29 cases, 199 checks; the model search's figures are unchanged to the last digit).

## 27. The trimmed row's margin (analysis)
- The search ends at the code c nearest the target, so what it leaves is at most half the local step
  f(c+1)/f(c) - 1 = 1/(52 + c), plus the model's error (0.104% at most in CI) and one count (1/3200 = 0.031%).
- Where a part can land: the frequency's sample spread is 2.5-3.4% (1 sigma; the ramp bench's mismatch rows,
  codes 2 and 29, 10 samples at each corner, extracted core), so 3 sigma is about 10%, and the corners add
  -9% (slow) to +11% (fast) at code 16. A fast part 3 sigma high (2.27 x 1.10 = 2.50 MHz at code 16) needs code 2
  or 3, where half the step is 1/(2 x 54) = 0.93%: with the model and the count, 1.06%. No code at or below 13
  keeps the sum at 0.9% (it needs 52 + c >= 65).
- What would close it: the range rows need 52 fixed units or fewer (f(31)/f(16) = 83/68 = +22.1%), so the step at
  the low codes cannot shrink by the DAC's fixed part without losing the +22% range; centring f(16) lower moves the
  fast parts up the table but the slow ones past code 29. What remains is the spread itself. Not yet run: which
  devices set it (the charge current's mirror, one 2u/4u unit N1 under the reference N0, is the first suspect).
  If the spread came down to about 1% (1 sigma) and the model agreed within 0.035%, fast parts would land at code 8
  or above (0.83% + 0.035% + 0.031%).
- Inputs and the runs that made them: the sample spread (2.5-3.4%, 1 sigma) from the ramp bench's mismatch rows of
  the clean-clone .ci/run of commit 71afd51 (2026-12-23, extracted core); the model's error (0.104% at most) from the
  trim bench's model_agreement in the same run; the steps from the DAC law and the model bench's tables of that run.
- The row trim_budget takes its figure from each trim run since (note 35); this analysis stays beside it.

## 28. The bias repair, first attempt (not kept): cascodes from a replica, a stiff PGC, the switches resized
- Tried (a branch of the work, not merged; schematic and extracted core, `signoff sim` of the ramp bench and of new
  block benches at the three corners, nominal, no mismatch run): NCD from a replica diode of reduced W/L (0.5u/24u)
  fed by 8 DAC units on PG (1.1 uA), shared as the ramp mirror's NCAS; PGC from a PMOS diode (1u/2u) on 5 uA with
  4.7 pF of cap_cmim to VDD; the dump switches' gates also pulled to PGC, so each unit drain stays put across a code
  step; the input diodes MNR and N0 without cascodes; long mirror units (8u/8u, 6u/12u); SWC and SWD as transmission
  gates; no rhigh divider left. Headroom (Vds - vdss, PSP's saturation voltage read as @device[vdss]) over a settled
  period, codes 2 and 29: at least 83 mV (MNR, fast) on the extracted core, every device of trim_dac and
  ramp_mirror; the IREF-step responses of the loops settle in 1.3-1.8 us with no overshoot; SWC drops 44 mV and SWD
  88 mV at slow, code 29; supply current 141 uA at typ.
- Why not kept:
  - code steps on the extracted core: PGC kicked by 107-230 mV and 4-6 periods to settle (schematic: 4-7 mV and at
    most 1.75 periods): the ten bit inverters' outputs run about 400 um of tracks and spines each and dump about
    0.5 pC into PGC at a step; the capacitor cannot absorb it. Next: the inverters beside their switches, or PGC from
    a low-impedance driver (about 1 mS);
  - the slew assist on the extracted core: PG undershoots its settled value by 13-29 mV after the assist lets go,
    and the power-up settles in 4.0 us at fast, so at code 2 the ramp bench keeps only one settled period;
  - without the input cascodes, the ratio errors drift with the corner: f(29) at slow fell to 2.006 MHz nominal
    (2.098 MHz with mismatch in the CI run before), so range_high_end under mismatch would fail; the wider PH switch
    kicks RAMP by about 3 mV (overshoot up to 7.8 mV at fast against 10 mV); the discharge share at slow fell to
    9.04% against its 9% floor.
- Learned: with the kit's PSP, vdss floors near 0.13 V at 85 C (about 4 kT/q) and reaches about 0.2 V in moderate
  inversion, so a cascoded diode needs Vgs >= 2 vdss + 100 mV, which no current density gives at fast without about
  1 V of Vgs at slow; a replica for NCAS fed from inside ramp_mirror (P3 on PB) has a zero-current state and did not
  start; the loop NCD - PG inside trim_dac needs a start (there: a device lifting NCD while the assist runs).

## 29. CI's cost, second part: what was tried and did not cut it
- Seen: after note 23 the clean-clone CI run still cost 13,570 CPU-s against 10,000. Each of the 57 characterisations
  (trim, drift; and 3 in the model bench) ran two transients of 6.5 us from a supply ramp, of which the first 3.7 us
  only let the bias settle; each drift run simulated its held code for 6.5 us in the same way.
- Tried and not kept: each characterisation transient (and the drift bench's held-code run, in a deck of its own)
  from the operating point with RAMP held at 0.38 V by the bench fixture (a switch in series with vfix, opened 2 ns
  into the run), 0.2 us plus 6.5 periods of its code long. It agreed with the old decks (below) and cut the held
  run's Newton iterations by a third, but in the clean-clone CI run of it one of the 30 trim characterisations
  (typ, sample 7) stopped with "Transient op failed, timestep too small": the operating point of the whole macro
  with RAMP held is not robust enough for a locked row's every sample. The decks are back to the supply ramp.
- Checked (slow, nominal, extracted core; the old deck and the new on the same header): the characterised periods
  639.2748 / 478.7534 ns (old) against 639.2763 / 478.7659 ns (new) at codes 4 / 24 (+0.0002%, +0.0026%); the
  model's fit error -0.0368% against -0.0362%; every fitted parameter within 0.02 ns and 0.02 mV. The held-code run
  (slow, 85 C, 1.32 V, code 21): 2.02237 MHz from a supply ramp, 2.02233 MHz from the held operating point
  (-0.002%); 17,210 Newton iterations and 22.6 s of analysis against 26,068 and 33.1 s.
- Tried and not kept:
  - trtol 10, 12, 14 and 20 in the ramp deck (default 7). At typ, code 16 (reference: reltol 1e-5, chgtol 1e-17,
    steps of at most 0.25 ns, 2.04727 MHz, undershoot 14.407 mV) trtol 14 gave 2.04755 MHz and 14.368 mV, within
    the 0.02% and 0.2 mV, for about 30% fewer CPU-s; but the whole ramp bench at trtol 14 (69 runs) stopped with
    "Timestep too small" in 6 runs (slow codes 2 and 29 with mismatch, fast code 16), and trtol 20 left no two
    successive periods within 0.05% at typ.
  - Removing the event-driven instances' cost from the count: an adc_bridge alone in the circuit, its input on VDD
    and its output unconnected, gives the same 70% more accepted timepoints (7,354 against 4,334 in 5 us of the
    count deck at typ; most of them steps of 1-10 ps at the comparators' edges) as the whole co-simulation, so the
    cost comes with any such instance in ngspice-45, not with the tester clock or DCHG's edges (a filtered DCHG on
    the bridge's input changed nothing). The count needs the bridge.
- Found: the characterisation's DC sweep gmin-steps at almost every code because of the core's rhigh resistors (the
  kit's r3_cmc model): with them replaced by ideal resistors in a scratch copy (slow, nominal), 5 of 32 points
  gmin-stepped and the sweep took 9.6 s, against 32 of 32 and 47 s; replacing only the three segments that touch
  VDD, or tying every rhigh body to VDD, changed nothing; raising itl2 to 500, reltol 1e-3 for the sweep, gmin
  1e-10, or sweeping in quarter codes did not help either. The rhigh dividers are the cascode bias lines that the
  repair of DR11 replaces with IREF-fed replicas.

## 30. A stiff PGC (DR16), built and not kept: every transient cost a fifth more
- Tried (a branch of the work, merged, checked and taken out again before landing; extracted core, nominal, three
  corners): PGC held by a shunt regulator (a PMOS pair with its tail on PG, an NMOS mirror load, a sink, a 1 pF
  Miller capacitor from PGC to the sink's gate), MBP/RP kept as its quiet reference PGR; the dump switches cascoded
  at PGC through their own inverters into a dump load near IOUT; MFC's gate on PGR; RP 100u; the inverter and switch
  rows beside the spines. A code-step bench (16 -> 15 -> 16 -> 31 -> 0 -> 31) and an IREF-step bench (2% up and
  back) with their measurements, tests and rows were built with it.
- What it did: every step settled to 0.05% within 2 whole periods at every corner (before: 4 to more than 9); the
  PGC kick fell from 250-390 mV to 160-190 mV and recovered within 10 mV in 54-238 ns; what was left from the third
  period on, at most 0.017%; PGC's ripple 1.7-3.8 mV peak to peak (15 mV each way without the capacitor: the loop
  oscillated); the IREF step settled in 2-3 periods with no overshoot. Every locked row of the ramp bench was met;
  the supply current at typ rose from 149.9 to 156.6 uA.
- Why not kept: the same ramp deck at typ, code 16 took 22% more analysis time per Newton iteration with the
  regulator's core (58.9 s against 72.0 s, the same 26,000 iterations, three runs side by side), and 37% more with
  the mirror stacks of note 32 as well; a clean-clone CI run of both was stopped once its trim bench showed about
  500 CPU-s a run against 286, on the way to about 18,000-20,000 CPU-s in all, which a 2-core machine cannot finish
  inside CI's 120 minutes. With the code-step and IREF-step benches (about 700 CPU-s more), the repair cannot land
  before the transient cost per period comes down.
- Next: a regulator with fewer and slower internal nodes (or the inverters' low rail on its own line with no loop),
  measured in CPU-s a period before it enters the macro benches.

## 31. The frequency's sample spread: which devices set it; the mirrors as stacks, built and not kept (the trimmed row, attempt 1)
- Seen: the frequency's spread over 10 samples was 2.5-3.4% (1 sigma) at codes 2 and 29 (ramp bench, extracted
  core), so the fast parts that land at the low codes leave about 1% of trimmed error (note 27, row trim_budget).
- Found (typ, code 16, extracted core, 10 samples a run, only one group's devices carrying the kit's mismatch: the
  rest at mm_ok = 0; scratch runs): 1 sigma of f from N0+N1 (the charge current's mirror, one 2u/4u unit under
  four) 1.33%; MNR+MNP (the IREF mirror, 2u/2u units) 1.54%; cmp_vl 0.67%; cmp_vh 0.34%; P1/P2 0.22%; the DAC's
  units 0.15%; MNRC/MNPC 0.13%; the ladder 0.09%; the mirror's cascodes 0.08%; N2 0.03%; the latch 0.01%. All
  together 2.82% (the root-sum-square of the groups is 2.14%; a few seeds dominate).
- Tried (a branch of the work, merged, checked and taken out again before landing): the mirrors that set it as series stacks of their own unit devices, so every gate voltage stays where it was
  (a longer or wider NMOS of this kit has a lower threshold: an 8u/8u MNR dropped the IREF gate line by 42-65 mV
  and cut the legs that share it by a third or more; a 6u/12u mirror unit lowered Vgs by 28-46 mV, out of N0C's
  headroom): the mirror's unit is three stages of three parallel 2u/4u devices (9 times the area, the ratios
  4:1:9 kept), MNR and MNP two units each of four stages of four 2u/2u devices (16 times); each stage of the
  mirror's common-centroid cells in its own row, MNR/MNP in two rows of their own (A B B A a stage). The core grew
  from 274 x 412 um to 287 x 489 um.
- Result (the same groups after): N0+N1 0.61%, MNR+MNP 0.44%, the comparators together 0.81%, all together 1.70%.
  The spread at codes 2 and 29 (`signoff sim ... ramp`, 10 samples, extracted core, on the branch before the stiff
  PGC): typ 1.70 / 1.67%, slow 1.72 / 1.66%, fast 1.79 / 1.77%. The range margins grew (f(29) at slow at least
  2.137 MHz, f(2) at fast at most 1.879 MHz in those runs); start-up at slow rose from 1.66 to 2.04 us (the
  larger gates), against 3 us.
- With the stiff PGC of note 30 as well, the same runs on the merged design (`signoff sim signoff/rowramp.toml
  ramp`, all corners, extracted core) give a spread of 0.97-1.10% (typ 1.03 / 0.98%, slow 1.10 / 0.97%, fast 1.03
  / 1.02% at codes 2 / 29; the three seeds that dominated before no longer stand out), and every locked row of the
  ramp bench is met.
- Why not kept: the stacks' devices and inner nodes raised every transient's cost (with the regulator of note 30,
  37% more analysis time per Newton iteration at typ, code 16; note 30 gives the CI run that was stopped), and CI
  must first come under its 10,000 CPU-s. Even kept, trim_budget would still miss: with the measured spread (1.1%)
  in place of 3.4% and the model error of 0.104%, the analysis gives about 0.95% at fast (0.951% at a 1% spread),
  so the fast corner needs the model's error near 0.05% as well (note 27). What is left of the spread is mostly
  the comparators' offsets, sized for speed (note 9). The row stays in signoff/pending (attempt 1 recorded).
- Next: the same mismatch with fewer simulated devices (the stacks' series stages as one long device is not
  possible in this kit without moving the gate line, above), or the model's error and the spread of the
  comparators first.
- Also seen: the dac bench's DC sweep landed once on a false operating point (slow, sample 1 on that branch: code 25
  at 5.40 uA where an operating point at code 25 alone gives 2.613 uA); with the stiff PGC merged the same 10 samples
  give 1.471-1.517% and no false point. A per-device Vds - vdss reading makes the top device of each stack 22-48 mV
  worse than the single device it replaced, while the stacks' output characteristics saturate no later (96-97% of
  the diode's current at Vds 0.2 V against 92-95%): the headroom rule must say how a stack is read (note 32).

## 32. The bias repair, second attempt (not kept): cascode lines from IREF replicas, no rhigh divider
- Tried (a branch of the work, not merged; extracted core, nominal, three corners): NCD from an IREF leg MNB
  (0.5u/2u, cascoded by MNBC on NCD) through a PMOS mirror into a replica stack (a long diode on eight wide devices
  in weak inversion), with a start device that conducts only while IREF's pin sits above NCD; NCAS from a leg N3 on
  the mirror's input (about I(c)/16) through a PMOS mirror into a long diode (0.5u/20u), so NCAS follows the code;
  RD1, RD2, RB1, RB2 and the old diodes removed. NCD comes out at 0.53 / 0.64 / 0.76 V (fast / typ / slow) and
  both lines start from a supply ramp and from a supply step with every node at 0 V. A headroom bench (Vds - vdss
  of every mirror, reference, cascode and unit device over the settled periods, codes 2 and 29, the devices found
  by their nets) was built with its rows.
- Why not kept: in one of 10 mismatch samples at slow the dac bench's DC sweep found a false operating point of the
  new NCD loop (I(16) = -0.52 uA), which fails the locked dac_step row; with MNBC's gate tied to VDD (the loop
  opened) the same sample gives I(16) = 2.313 uA. Next: MNB without its cascode, as N3 is.
- Learned: the 50 mV rule cannot hold for the cascoded input diodes at today's sizes whatever the bias does: a
  cascoded diode allows it only if Vgs - vdss(bottom) - vdss(cascode) >= 100 mV, and that is 29 mV at typ and
  -103 mV at fast for MNR/MNRC, 43 / -80 mV for N0/N0C (N2C is bound the same way at the bottom of the ramp): the
  window needs narrower bottom devices under wider cascodes. Headroom after/before (mV, typ / slow / fast, worse of
  codes 2 and 29): trim_dac bottoms +21 / +44 / -63 (was -24 / -37 / -10); trim_dac cascodes +5 / -160 / -26 (was
  +42 / -48 / -105; the -160 is MNQC, the PGC reference's leg); mirror bottoms -10 / -17 / -7 (was -23 / -19 / -15);
  mirror cascodes -2 / +42 / -141 (was -19 / +56 / -154); unit sources +98 / +140 / +28 (unchanged); P1/P2 167 / 69
  / 264. NCD cannot serve as NCAS: the DAC's cascodes run at about 5 uA a square and the mirror's at 1.9-2.8, 35-45
  mV apart at code 29, and NCAS must fall about 60 mV at code 2.
- Also found: with the cascode dividers gone the DC sweep still gmin-steps at all 32 codes (23.6 s against 32.0 s
  at slow): RP, the PGC reference's rhigh, is what is left; with RP an ideal resistor in a scratch copy, 5 of 32
  points and 5.2 s (note 29).

## 33. CI's cost, third part: the count ran at trtol 1, the DC sweeps gmin-stepped at every code, and drift
characterised each part nine times
- Seen: each trim count cost about 185 CPU-s for its 40 us, 70% more timepoints a microsecond than the ramp
  bench (note 29); each characterisation's DC sweep 2-84 s (mean 19 s), and the dac bench 27 s a run, most of it
  gmin stepping.
- Cause 1: ngspice-45 cuts trtol to 1 in any circuit with an XSPICE instance ("Reducing trtol to 1 for xspice 'A'
  devices" in the count's log) unless the variable xtrtol is set; the count deck, alone among the decks, has such
  instances (the bridges and d_cosim), so it ran with a truncation-error tolerance 7 times tighter than the decks it
  is compared with. Fix: the count deck sets xtrtol to 7 ("Override trtol to 7"), the integration of benches/ramp.sp
  and benches/char.sp.
- Checked (typ, nominal, extracted core, code 14, the whole 40 us count deck of the same run folder both ways):
  count 3216 and 38,485 ns both ways; the mean period over DCHG edges 10 to 74 502.4685 ns (trtol 1) against
  502.4400 ns (trtol 7), -0.006%; RAMP's lowest and highest level after 10 us within 0.02 mV; the adc_bridge alone
  in 6 us of the deck: 7,125 timepoints and 23,584 Newton iterations with xtrtol 7, the same as with no XSPICE
  instance at all, against 12,208 and 36,283 without it.
- Cause 2: a whole-code step of the DC sweep changes up to five trim bits by the full supply at once; Newton does
  not converge from the point before (not with itl2 500, reltol 1e-2, abstol 1e-9 or vntol 1e-4 either; a sweep
  whose points all have the same code converges at every point), and each point gmin-steps. Fix: between codes n
  and n+1 each bit that changes moves linearly from its level at n to its level at n+1, and the sweep runs in 32nds
  of a code; the integer points are the codes and only they are written to dac.dat. In eighths of a code one point
  in each code's crossing still gmin-stepped at typ (52.8 s), in halves 47 points at slow.
- Checked (DC part of the characterisation deck, nominal, extracted core): slow 6.7 s with one gmin stepping (the
  first point), against 42 s and 32 gmin steppings; typ 6.6 s against about 5 s; the 32 charge currents within
  4.4e-7 (typ) and 8.5e-8 (slow, eighths) of the whole-code sweep's. The dac bench at three corners, nominal: 65 s
  for the three runs; step 1.4684 / 1.4654 / 1.4572% at typ / slow / fast, 1.47% at typ as before.
- Also tried: KLU as the linear solver (ngspice-45 uses Sparse 1.3 unless told): the same timepoints and no faster
  (the matrix factor and solve are about 13% of a characterisation transient; the device loads, PSP through OSDI,
  are 82%). Classic gmin stepping (gminsteps 5 or 10) instead of the dynamic one: three times slower.
- Cause 3: the drift bench characterised and searched the same part at each of its nine points of supply and
  temperature (27 runs, 3 distinct characterisations: the search is at 27 C and 1.20 V whatever the point, so the
  nine decks of a corner differed only in the header's own .temp and vdd, which the deck overrides). Fix: the runs
  of the drift bench whose characterisation would be the same (benches/trim.py, char_key: the deck, the header
  without comments, .temp and vdd, the netlist and the top level) simulate it once: the first run takes a lock and
  simulates it in char_shared/ beside the run folders, the others wait and copy its files; each run still fits the
  model, searches and simulates its held code itself. A part is trimmed once and then held, which is what the row
  asks. The trim and model benches share nothing (one characterisation a run, each distinct). Checked (`signoff sim
  signoff/rowramp.toml drift --corner typ`, 3 workers): 9 runs in 284 CPU-s against about 720; code 14 at every
  point, as the trim bench's typ run; the nine frequencies as the last CI run's.
- Met on the way: doc/plots/make_plots.py refused the drift bench's new char_shared folder ("folder name not
  understood"); it now leaves that one name out (any other unknown folder still fails; tests/test_plots.py).
- Cause 4: the characterisation's transients ran as long as the ramp bench's (6.5 us), for the two codes that need
  only their settled periods. Fix: 5.8 us; at c1 (the longer period) the bias has settled (0.05%) by 4.3 us at every
  corner, so two settled periods are measured even if a sample settles a period later. Checked (the model bench at
  the three corners, nominal, extracted core, 6.5 us against 5.8 us): the same codes (14 / 21 / 8 at typ / slow /
  fast), the model's frequency at them within 0.001%, its fit error within 0.0002 points, every fitted parameter
  within 0.003 ns and 0.003 mV; 125 against 102 CPU-s for the three runs.

## 34. A stopped model hung the trim logic when wired as an SoC wires it
- Seen: with the model's DCHG straight into rowramp_trim's dchg (no filter), IREF set to 0 during a search, VREF to
  0 during a count, or an unknown code left busy high for good with error low: the model made DCHG x, the
  synchroniser carried it to edge_p, and the watchdog's fire condition busy & (&wd) & ~edge_p stayed x, so it never
  fired. The logic bench did not see it: it handed the logic DCHG's last known level (note 26).
- Fix, both sides: the model holds DCHG at its phase's level for a missing or non-physical bias (the silicon has no
  current and makes no edge) and gives x only for an unknown trim bit, with one $warning a stop that says why; the
  watchdog fires on busy & (&wd) alone, so an unknown DCHG (wd counts through it) ends the operation with error
  1024 tck after the last edge, as a stopped ramp does on silicon. An edge in the same cycle as the 1024th no longer
  holds it off: that edge would end a period of over 10 us, an error anyway.
- Checked (python3 tb/logic.py): logic-bench cases direct_iref_zero_search, direct_vref_zero_count and
  direct_trim_unknown with DCHG connected directly, each ending with error 1024-1027 tck after the model's last edge;
  the existing cases kept, trim_unknown expecting x and iref_zero and vref_zero a held level (32 cases, 208 checks,
  0 failures); the reset test unchanged (unknown_outputs = 0). The planted fault watchdog_blind
  (tests/faults/watchdog_blind.patch, the edge term back) fails direct_trim_unknown (3 failed checks: busy still
  high 20,000 tck later).

## 35. The trimmed row's bound came from typed-in constants
- Seen: trim_budget (model bench) was computed from a 3.4% spread and a 0.104% model error typed into
  benches/trim.py from an earlier run, so it could not move when the circuit or the model moved.
- Fix: each trim run (three corners x 10 samples) prints its own bound, trim_budget_pct: half the step of its own
  model table between the searched code and its neighbour on the target's side, plus its |model_err_pct| and one
  count (benches/trim.py run_budget_pct; tests/test_trim.py: a table that meets 0.9%, one that misses it, the step
  on either side, a table that is short, negative, falling or flat, a bad code, count or error). The row reads it
  from the trim bench's 30 runs (the runs of trimmed_freq: no run added); the model bench no longer prints it.
- Checked: run_budget_pct on the 30 trim-run folders of the clean-clone .ci/run of 25227be (2026-12-24): 0.677% to
  0.945%, over 0.9% in 2 runs (fast, sample 6: code 5, model error -0.085%, 0.945%; fast, sample 8: code 6,
  -0.092%, 0.925%). The fast parts land at codes 5-10, where half a step alone is 0.80-0.88%.

## 36. Code steps on the running macro: settling, and the count window after the skip
- Built: benches/step.sp steps the code on the running macro with PWL trim bits (1 ns, 1 kOhm), 15 -> 16 -> 15 and
  0 -> 31 -> 0, at each corner (nominal, extracted core), 77-78 slow periods after each step; benches/step.py prints
  the whole periods before the period stays within 0.05% of its settled value (the mean of the segment's last 8
  periods, which must agree within 0.05%) and the mean period over DCHG edges 10 to 74 after the step (the trim
  logic's count window) against the settled one (tests/test_step.py: known records, both orders, bad inputs).
- Seen (`signoff sim signoff/rowramp.toml step`, three corners, then slow again with the segments 1 us longer):
  the period settles 4-5 whole periods after 15 -> 16, 6-7 after 16 -> 15, 8-10 after 0 -> 31 and 0-4 after
  31 -> 0 (typ / slow / fast); the count window's mean is within 0.0017% of the settled period at every step and
  corner.
  Cause of the slow settling: the DAC's gate line PGC lifted by the switching inverters' charge (note 16). The
  stiff PGC that settles within 2 periods (notes 28 and 30) costs every transient 22% more and is not in the tree,
  so code_step_settle (at most 2 periods) stands in signoff/pending; code_step_count_window (0.05%) is met: the trim
  logic's 9-period skip covers the upset.
- First try: segments of 76 slow periods left 75 edges after the 0 -> 31 step at slow (one short of 76); now
  77-78 edges after each step at slow.
- Cost: six runs of 88-95 us, about 1,700 CPU-s (CI time table).

## 37. The model's error: one C for two codes (the trimmed row, attempt 2: a tighter model)
- Seen: the model's period was off by about the same amount at both characterised codes with opposite signs (fast,
  nominal: -0.066% at code 4, +0.061% at code 24; the model bench of 25227be), and the trim runs' model errors
  followed it (fast: -0.03 to -0.09% at codes 5-11, the largest near code 4). The fit took one C_RAMP (Ichg / rising
  slope) and one KDCHG as the mean over the two codes; at fast they differ by 0.13% and 0.6% between codes 4 and 24:
  the DC charge current is taken with RAMP held at 0.38 V and the ramp's flows with RAMP moving through its window,
  and the mirrors' output conductance makes the two differ by a share that changes with the code.
- Fix: C and KDCHG as straight lines in the code through the two characterised codes (model parameters C_RAMP and
  KDCHG at code 16, C_RAMP_PER_CODE and KDCHG_PER_CODE; benches/model_params.py, model/rowramp_model.sv), so the
  model gives both characterised periods (fast, nominal: 535.4340 / 401.4621 ns against 535.4342 / 401.4619 ns;
  slow and typ within 0.0001 ns) and interpolates between them. tests/test_model_params.py: the two slopes come back
  from a record made with them, zero from one made without, and the period at a third code outside the two.
- Checked (`signoff sim signoff/rowramp.toml trim --corner fast --samples 10`, extracted core): the model's error
  -0.032 to +0.013% (was -0.092 to -0.015%), trim_budget 0.809 to 0.875% (was up to 0.945%, over 0.9% in two runs),
  trimmed_freq +0.09 to +0.76%. The model search again on the typ and slow characterisations of the .ci/run of
  d26a9a0 (Icarus, no new transistor run): the same code in 19 of 20 runs, their bounds 0.68-0.81%; slow sample 4
  lands on 21 instead of 22, where the two codes' counts lie 20 tck either side of 3200 (a tie keeps the lower).
- What is left (note 27): a part 3 sigma fast would land at code 2-3, where half a step alone is 0.93%, so the
  3-sigma analysis still misses 0.9% with any model; the row holds over the 30 fixed-seed samples.

## 38. The headroom rows, built on today's bias: unmet at the cascoded input diodes
- Built: benches/headroom.py, a command bench that runs benches/ramp.sp at the row's code with each rated device's
  Vds and PSP's saturation voltage vdss saved (the devices found in the simulated core by their nets, in eight
  groups: trim_dac's IREF reference and legs, their cascodes, the PMOS units, the fixed units' cascode; the mirror's
  bottom devices, its cascodes, P1/P2; the three bias-line diodes), and prints the smallest Vds - vdss of each group
  over the measured periods; eight rows at least 50 mV, codes 2 and 29, three corners (signoff/rowramp.toml).
  tests/test_headroom.py: a record with a known answer, dips outside the measured periods, both orders, missing and
  garbled inputs, the finder on small netlists, a run without the row's code.
- Seen (`signoff sim signoff/rowramp.toml headroom --corner typ,slow,fast --samples 0`, extracted core, nominal;
  mV, worst of codes 2 and 29, typ / slow / fast): IREF reference -24 / -37 / -10; its cascodes 42 / -48 / -105;
  PMOS units 99 / 148 / 30; fixed units' cascode 385 / 224 / 572; mirror bottoms -23 / -19 / -15; mirror cascodes
  -19 / 56 / -154; P1/P2 166 / 69 / 264; bias diodes 206 / 300 / 123. Three groups meet 50 mV. The figures agree
  with note 32's "before" (the same tree under that attempt's bench) within 1 mV, the PMOS units within 8 mV.
- Cause: the worst devices are the cascoded input diodes (MNR/MNRC on IREF, N0/N0C on IOUT) and the PGC leg at
  slow: at today's sizes Vgs - vdss(bottom) - vdss(cascode) is short of the 100 mV that the rule asks of such a
  stack at some corner whatever the bias lines do (note 32). The PMOS units fall to 30 mV only at fast, with PG
  high. No fix in this tree: the window needs narrower bottom devices under wider cascodes, which is a redraw of
  the core; the five unmet rows stand in signoff/pending with these figures.
- Cost: six runs, about 240 CPU-s on the host of the 7c4c243 CI run (the typ, code 2 run alone there: 29 CPU-s, 4 s
  of it the saved device quantities).

## 39. The steering switches' and keep-alive diodes' comments claimed levels they do not have
- Seen (benches/ramp.sp at codes 2 and 29, three corners, nominal, extracted core, with RAMP, PH, PC, ND, KC and KD
  saved; run by hand in the headroom bench's run folders): at slow, code 29, SWC drops 0.395 V at the ramp's bottom
  (RAMP 0.38 V, as charging starts), 0.14 V at its middle and 0.045 V at its top; SWD drops 0.355 V at the top
  (RAMP 0.70 V, as discharging starts), 0.20 V at the middle and 0.07 V at the bottom; at fast, SWC 0.26-0.33 V at
  the bottom and at most 0.04 V from the middle up, SWD at most 0.04 V. KC runs 0.14-0.64 V at slow and -0.06-0.63
  V at fast while it takes Ichg, KD 0.43-0.88 V and 0.68-1.19 V while it gives Idchg; P2 has 0.31 V across it while
  charging (slow, code 29), 69 mV above its vdss (the headroom bench). The comments said "a few tens of mV", "near
  mid-ramp", "weak inversion" and "0.35 V".
- Cause: the comments were written from the sizing estimate at typ, not from a run at the worst corner. At slow
  (1.08 V, -40 C) each switch passes its current only with its source held by its own gate drive: SWC's source PC
  stays near 0.77 V (its gate at 0 V, its body at VDD), so while RAMP is below that less a Vdsat SWC runs
  saturated and drops the difference; SWD's source ND stays near 0.35 V (its gate at VDD), so it runs saturated
  while RAMP is high. Each then acts as a cascode; what the levels bear on is P2's headroom (VDD - PC) and the N2
  stack's (ND), which the headroom rows hold (headroom_mir_p met, 69 mV; N2C in headroom_mir_cas).
- Fix, in part: the comments in xschem/ramp_mirror.sch now give these levels (no device changed); an earlier
  version of them (commit 7c4c243) put SWC's largest drop at the ramp's top, where it is smallest; corrected
  from the same runs. The switches are not resized (note 41).

## 40. Bias-loop steps: the trim bits stayed at the old supply through the VDD step
- Built: benches/loop_step.sp (code 16 from a supply ramp, then IREF +2% and back and VDD +2% and back, 10 ns
  edges, 3.5 us after each step, 18.5 us a run) and benches/loop_step.py (each loop node's mean over whole DCHG
  periods: IREF's diode, NCD, NCAS, PG, PGC, IOUT; its change, overshoot past the new settled value as a share of
  the change, and the whole periods before it stays within 5% of the change, 0.2 mV at least; the slew assist's
  enable from the first step on); rows loop_step_overshoot, loop_step_settle, loop_step_assist_off; tests in
  tests/test_loop_step.py (known overshoot and settle counts, both orders, a node that does not move, bad inputs).
- Met on the way: the first deck drove the trim bits from PWL sources at the nominal supply, so through the VDD
  step a high bit sat 24 mV below VDD and the step was also a trim-input step. Fix: the bits are sources that
  follow the supply source.
- Also: NCD and NCAS move by 1-9 uV on the IREF steps, where a share of the change means nothing (a 19 uV blip
  would read as 1,900%); a node and step with a change under 0.2 mV prints no overshoot and is held by the 0.2 mV
  settle band alone.
- Seen (`signoff sim signoff/rowramp.toml loop_step --corner typ,slow,fast --samples 0`, extracted core, nominal):
  nothing rings; overshoot at most 2.68% (NCAS after VDD back, slow); every node within its band after at most 2
  whole periods (PG and IOUT after the IREF steps at typ and fast; 1 at slow); the assist's enable at most 0.38 mV.
  IREF +-2% moves PG by about 1.9 mV, PGC 6.9 mV, IOUT 2 mV; VDD +-2% moves PG and PGC by about 24 mV, NCD and NCAS
  by about 8 mV. loop_step_settle meets its 2 periods with no margin.
- Cost: three runs, 82-146 CPU-s each on the host of the 7c4c243 CI run (a ramp run took 31-40 s there against
  17-19 s on the hosts of the earlier CI runs).

## 41. The steering switches, second and third attempts (not kept): wider switches, SWC's body on its source
- Tried (a scratch copy, not in the tree): SWC and SWCK 4u instead of 1u, SWD and SWDK 6u instead of 2u (l 0.13u);
  then SWC and SWCK at 1u with their body on their common source PC (a well of their own), SWD as it is. The core
  simulated from its schematic in each copy (`signoff sim` of the ramp bench at slow and fast, codes 2, 16 and 29,
  nominal; the levels from benches/ramp.sp by hand with PC, ND and PH saved).
- Seen at slow, code 29 (base / wider / body on source): SWC's drop at the ramp's bottom 0.385 / 0.337 / 0.357 V,
  at its middle 0.140 / 0.082 / 0.093 V, at its top 0.046 / 0.028 / 0.030 V; SWD's at the top 0.335 / 0.272 /
  0.335 V, at the middle 0.195 / 0.115 / 0.195 V; P2's headroom VDD - PC 0.319 / 0.355 / 0.347 V. The wider switches
  cost overshoot above VH (fast, code 29: 2.2 against 4.4 mV; fast, code 2: 0.7 against 3.2 mV; the mismatch row's
  worst, 6.2 mV of 10, plus that 2.2 mV is about 8.4 mV: an estimate, not run), 0.7-1.4 mV more undershoot and a
  frequency 0.3-0.8% lower at every code; the body tie left overshoot, undershoot and frequency within 0.04 mV, 0.04
  mV and 0.1% of the base (the schematic carries no well capacitance, which a drawn well would add on PC), and RAMP
  stands at most 0.34 V above PC while SWC is off (fast), short of the drain junction's turn-on.
- Why not kept: neither comes near tens of mV where the drop is largest (the ramp's bottom for SWC, its top for
  SWD): there the switch is saturated because its source is held by its own gate drive (note 39), and width or a
  body tie lowers that drive's need only a little (SWC 0.03-0.05 V at the bottom). The one of the three attempts
  that came to tens of mV is the transmission gate of note 28 (44 and 88 mV at slow, code 29), at about 3 mV more
  kick on RAMP: the next step, with the overshoot rows' margin (6.2 mV of 10 under mismatch) to take it. The sizes
  stay.

## Loops and start-up
The macro has no feedback amplifier and no self-biased block. Every bias comes from the bench reference current IREF
through NMOS mirrors; the cascode lines NCD and NCAS come from VDD through rhigh into diodes, and PGC from VDD through
rhigh and the MBP diode: none of these has a second stable state, so none needs a start-up circuit. Loops, by
block:
- The ramp itself is a relaxation oscillator (capacitor, two comparators, the SR latch): its start-up is the
  start_up row (the end of the first discharge within 3 us of the supply reaching 90%) at every corner, and the
  no_dchg_before_first_ramp rows.
- The latch's cross-coupled NOR gates, and the arming pair (note 11), are positive-feedback loops by design.
- With the comparators, the arming pair has a second state: unarmed with RAMP above VL. The pair holds Q low until
  RST fires, RST needs RAMP below VL, and while unarmed the only discharge is SET's own, which ends as soon as RAMP
  dips below VH, so the ramp never starts. A power-up does not enter it (RAMP starts at 0 and the first reset arms
  the pair); a transient started from a DC operating point with the supply on does (datasheet, Known limits).
- The cascoded reference diodes (MNR under MNRC, N0 under N0C) are local loops of two devices with one dominant node
  each; no amplifier. Their step response, and the bias lines', is held by the loop-step rows (note 40).
- The slew assist (trim_dac.sch) is a one-way loop: its sensor sees PG and switches a current onto PG once, as PG
  falls through the threshold; the row slew_assist_off holds its enable at 0 V at the end of every run at every
  corner (it has let go), and the power-up bench shows it acting (note 10).

