# rowramp — datasheet

**2.00 MHz PWM ramp generator with 5-bit production frequency trim. Hard macro, IHP SG13G2, sg13_lv devices only.**

rowramp makes the ramp and the clock of a voltage-mode buck converter that feeds a radio SoC's RF regulators. The
ramp runs from 0.40 V to 0.70 V; a 3.0 pF cap_cmim capacitor charges with Ichg for 90% of the period and
discharges with Idchg = 9·Ichg for the last 10% (controlled discharge, after "Low-Power CMOS Ramp Generator Circuit
for DC-DC Converters", sections 3 and 4). DCHG, high while the ramp discharges, is the converter's clock and its
maximum-duty limit. A production trim at 27 °C and 1.20 V (trim logic rowramp_trim, a successive-approximation
search counting a 100 MHz tester clock over 64 periods) sets the frequency to within ±1%; the SoC then holds the
stored code.

## Where the figures come from

Every figure below names its source:

- **CI**: `signoff run signoff/rowramp.toml` and `signoff run signoff/ramp_core.toml` in `.ci/run` on a clean clone,
  2026-12-24, commit 7c4c243, 8 cores (the run the README gives; its figures are those of the run of 3df9b51, the same circuits). Corners typ (tt, 1.20 V, 27 °C), slow (ss, 1.08 V, −40 °C, passives wcs), fast (ff, 1.32 V, 85 °C,
  passives bcs); 10 fixed-seed mismatch samples a corner where a row asks.
- **extracted core**: transistors, with the ramp core (trim DAC, mirrors, capacitor) extracted from its layout
  (Magic, capacitance only) and the ladder, comparators and latch from their schematics with estimated wire loads.
- **model**: the real-number model (model/rowramp_model.sv) with its parameters from the in-place characterisation
  of the same corner and sample.
- **schematic**: a block alone on its schematic (the comparator block benches).
- **flow**: the trim logic through the kit's stock OpenROAD flow.

## Pins

| macro pin | kind | description |
|---|---|---|
| VDD, VSS | supply | 1.08–1.32 V |
| VREF | analog in | 0.80 V reference; loads 160 kΩ (the ladder) |
| IREF | analog in | 10 µA reference current sourced into the pin (cascoded NMOS diode to VSS) |
| TRIM4..TRIM0 | digital in | trim code, CMOS levels, TRIM4 the MSB; 16 untrimmed; the frequency rises with the code |
| RAMP | analog out | 0.40 → 0.70 V ramp, for a PWM comparator's gate (≤ 50 fF) |
| DCHG | digital out | high while discharging (10% of the period): the converter's clock; ≤ 0.5 pF plus the trim logic's input |

| rowramp_trim pin | dir | description |
|---|---|---|
| tck | in | tester clock, 100 MHz; stopped in the product |
| rst_n | in | asynchronous reset, active low: search register to 16, count 0, busy/done/error 0 |
| test_mode | in | high on the tester; low in the product: code = nvm_code, combinationally, with no clock |
| nvm_code[4:0] | in | the stored code from the SoC's non-volatile memory |
| start | in | rising edge: run the search (ignored while busy) |
| measure, code_in[4:0] | in | rising edge of measure: count once at code_in |
| dchg | in | the macro's DCHG (asynchronous: two-flop synchroniser) |
| code[4:0] | out | to TRIM4..0 |
| count[14:0] | out | tck cycles over 64 ramp periods of the kept code (3200 at 2.00 MHz), saturating |
| busy, done, error | out | error: no DCHG edge for 1024 tck while busy (the code then stays: 16, or code_in) |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply VDD | 1.08 | 1.20 | 1.32 | V |
| temperature | −40 | 27 | 85 | °C |
| VREF | | 0.80 | | V |
| IREF | | 10 | | µA |
| RAMP load | | | 50 | fF |
| DCHG load | | | 0.5 | pF |
| tck (trim only) | | 100 | | MHz |

## Electrical characteristics

| parameter | condition | min | typ | max | limit | source |
|---|---|---|---|---|---|---|
| frequency, untrimmed (code 16) | typ | | 2.047 MHz | | 1.90–2.10 MHz | CI, extracted core |
| frequency, untrimmed (code 16) | all corners | 1.857 MHz (slow) | | 2.273 MHz (fast) | 1.50–2.50 MHz | CI, extracted core |
| frequency at code 2 | all corners, 10 samples each | | | 1.925 MHz | ≤ 2.00 MHz | CI, extracted core |
| frequency at code 29 | all corners, 10 samples each | 2.097 MHz | | | ≥ 2.00 MHz | CI, extracted core |
| trimmed frequency error (search at 27 °C, 1.20 V; one count on transistors) | 3 corners × 10 samples | −0.62% | | +0.76% | ±1.0% | CI, extracted core (count in d_cosim) |
| frequency error, trimmed code held | the nominal part of each corner at the code its own search found (so the figure includes where that search landed), 9 supply/temperature points each | −1.22% | | +1.22% | ±3% (stretch ±2%) | CI, extracted core |
| discharge-on time, share of the period | codes 2 and 29, all corners | 9.95% | 10.43% (typ, 16) | 11.13% | 9–12% | CI, extracted core |
| rising-ramp nonlinearity, 5–85% of the period | codes 2 and 29, all corners | | 0.31% (typ, 16) | 0.43% | ≤ 1% | CI, extracted core |
| undershoot below VL | codes 2 and 29, all corners | | 14.4 mV (typ, 16) | 18.0 mV (22.3 mV under mismatch) | ≤ 30 mV | CI, extracted core |
| overshoot above VH | codes 2 and 29, all corners | | 2.5 mV (typ, 16) | 3.7 mV (6.2 mV under mismatch) | ≤ 10 mV | CI, extracted core |
| supply current | typ, code 16 | | 149.9 µA | | ≤ 170 µA | CI, extracted core |
| start-up: supply at 90% to the end of the first discharge | code 16, all corners; supply rising in 0.2 µs, VREF, IREF and the trim bits rising with it, IREF from an ideal current source | 1.44 µs | 1.60 µs | 1.66 µs | ≤ 3 µs | CI, extracted core |
| DCHG pulses before the first ramp | from power-up, supply rising in 0.2 µs with VREF and IREF rising with it, all runs | | 0 | | 0 | CI, extracted core |
| periods within 0.05% of the one before, from | typ, code 16 | | 3.7 µs | | | CI, extracted core |
| trim DAC step, share of the code-16 current | 3 corners × 10 samples | | 1.47% (typ, nominal) | 1.511% | ≤ 1.6% | CI (ramp_core), extracted core, every unit its own device |
| model's period against the transistors' | 3 corners × 10 samples, at the searched code | −0.038% | | +0.013% | ±1% | CI, model against extracted core |
| model's largest frequency step between codes, share of f(16) | 3 corners | 1.411% | | 1.422% | ≤ 1.6% (project row) | CI, model |
| VL comparator delay to the steering phase | block bench, typ / slow / fast | 2.14 ns | 2.32 ns | 2.66 ns | 2.5 / 3.0 / 2.5 ns | CI, schematic |
| VH comparator delay from its trip level | block bench, typ / slow / fast | 4.18 ns | 4.21 ns | 4.48 ns | 6 / 7 / 7 ns | CI, schematic |
| VL tap's largest excursion over a period (comparator kickback) | codes 2 and 29, all corners, 10 samples | 2.5 mV | 3.4 mV (typ, 16) | 4.24 mV | ≤ 5 mV (project row) | CI, extracted core |
| trimmed error's bound of each trim run: half the step of its model table at the searched code, its model error, one count | 3 corners × 10 samples | 0.670% | | 0.875% (fast) | ≤ 0.9% (project row) | CI, model and extracted core |
| period after a code step (15 → 16 → 15, 0 → 31 → 0): whole periods before it stays within 0.05% | 3 corners | 0 | | 10 (fast, 0 → 31) | ≤ 2 (project row, not met) | CI, extracted core |
| mean period over DCHG edges 10–74 after a code step, against the settled one | 3 corners | −0.0017% | | +0.0001% | ±0.05% (project row) | CI, extracted core |

## Curves

All from the CI run's output, drawn by doc/plots/make_plots.py (`make plots` after `make signoff`).

![RAMP and DCHG over two periods at typ](plots/ramp_typ.png)

RAMP and DCHG, typical corner, code 16, the last two periods of the ramp bench (extracted core).

![frequency against code](plots/freq_vs_code.png)

Frequency against trim code: the model's line at each corner's process and the search point (27 °C, 1.20 V), and
the transistors at codes 2, 16 and 29 at each corner's own supply and temperature (the ramp bench). At typ the
circles sit on the line; at slow and fast they differ by the corner's supply and temperature drift.

![held-code frequency against temperature](plots/drift_vs_temp.png)

The held code's frequency against temperature at the three supplies, one panel a corner (the drift bench,
extracted core; the code from the model search at 27 °C, 1.20 V).

![DAC step against code](plots/dac_step.png)

The trim DAC's step between adjacent codes, share of the code-16 charge current, nominal and 10 mismatch samples
(the ramp core's DC bench, every unit its own device).

## Trim

The tester's procedure, the count window (3169–3232 tck for ±1%) and what an error means: doc/trim-procedure.md.

- The search (CI, trim bench, 3 corners × 10 samples): the trim logic searches against the model, characterised in
  place for that corner and sample; the codes found were 11–17 at typ, 17–23 at slow and 5–11 at fast.
- The confirming count (measure mode at the code, the macro on transistors with the logic in d_cosim): 3176–3220
  tck, that is −0.62% to +0.76% from 2.00 MHz; the model's period agreed with the count's within −0.038% to
  +0.013%.
- The frequency step between adjacent codes is 1/(52 + code) of the frequency: 1.9% at code 0, 1.47% at 16, 1.2%
  at 31. The search lands within half a step plus the model's error: each trim run's bound (half its own step at
  the searched code, its model error and one count) was 0.670–0.875%, the largest at fast (code 5). A part 3 sigma
  fast would land at code 2–3, where half a step alone is 0.93% (design note 27: analysis, not a run).
- After a code step the period takes up to 10 periods to settle within 0.05% (0 → 31 at fast), so the logic skips 9
  periods after applying a code; the count window's mean then lies within 0.002% of the settled period (design
  note 36).

## Layout and the trim logic

- The ramp core (trim DAC, mirrors, capacitor) is drawn in Magic (layout/ramp_core.tcl): 274 × 412 µm, the DAC's 227
  unit sources in one common-centroid array inside a ring of dummies, the NMOS mirror and its cascodes about a common
  centroid, the charge pair interdigitated, four capacitor units in a 2 × 2 array. DRC and LVS clean, extracted with
  capacitance only (signoff/ramp_core.toml: SIGNOFF PASS). The ladder, comparators and latch are schematic cells
  (xschem/) with estimated wire loads: the specification asks for the core alone to be drawn.
- RAMP carries 31.9 fF of extracted wiring, 2.7 fF of it to the steering phase PH. The trim-bit tracks reach their
  gates over short Metal5 bridges: the kit's antenna deck passes (`make antenna`, CI).

![ramp core layout](plots/ramp_core.png)

- The trim logic rowramp_trim (rtl/rowramp_trim.sv) goes through the kit's stock OpenROAD flow on the
  ihp-sg13g2 standard cells (flow/run.py): 843 cells (87 flip-flops), 12,434 µm² of cells in a
  220 × 220 µm die (the platform's power ring wants a core of at least 100 µm); routed with no violation; with a 5%
  derate, setup slack 4.64 ns at the slow library corner and 5.91 ns at the fast, hold slack 0.121 ns and 0.134 ns
  (CI, flow). The routed block once through the kit's KLayout DRC: clean but for the nine minimum-density rules (no
  fill; README, flow). The library corners are the kit's stdcell views (slow 1.08 V 125 °C, fast 1.32 V −40 °C), not the
  macro's analog corners.
- The model (model/rowramp_model.sv): real ports VDD, VSS, VREF, IREF, RAMP, a 5-bit TRIM vector and DCHG; plain
  IEEE 1800 SystemVerilog (Icarus compiles it). Its parameters come from a file (+rowramp_params=PATH) that the
  trim bench's characterisation writes for each corner and sample; tests/cases/model/typ.params is one such file
  (typical corner, sample 1). A comparator's trip offset and its delay are fitted from two slopes (codes 4 and 24),
  so each alone is loosely set (their sum at a slope is what the period needs). An IREF or VREF at or below zero (or
  not a number), or a parameter set that gives no physical ramp, stops the model as the silicon stops: RAMP held,
  DCHG held at its level, one $warning saying why; an unknown or floating TRIM bit stops it with DCHG = x. It resumes
  when an input changes. Wired straight to the trim logic, any such stop ends a search or a count with error 1024
  tck after the last edge (the logic bench's cases trim_unknown, iref_zero, vref_zero and direct_*).

## Known limits

- **Bias settling after power-up**: the DAC's gate line settles to 0.05% 2.4–3.3 µs after the supply (extracted core,
  core power-up bench; design notes 2 and 10), against a 1 µs plan; start-up (the end of the first discharge) is
  still within 1.44–1.66 µs (the start-up row, CI), and the first periods run short: 0.7% at typ, code 16, settling
  to 0.05% by the fifth (a scratch run of benches/char.sp on the previous CI run's typ sample-1 netlist, extracted core).
- **Starting a simulation**: a simulation of the macro must start from a supply ramp (or with RAMP below VL): from
  a DC operating point with the supply on, the latch sits unarmed with RAMP near VH and the ramp never starts (design
  notes, "Loops and start-up").
- **The order of supply and references**: a supply rising slower than the start-up row's 0.2 µs gives DCHG pulses
  while it rises (ramp cycles between the partly risen taps, design note 11), and DCHG toggles fast while VREF is
  absent. The converter should not take DCHG as its clock until VDD, VREF and IREF are up.
- **Start-up time and IREF's capacitance**: a capacitance on IREF (an ordinary source and its wire) moves the start-up
  time either way from the start-up row's figures, which are for an ideal current source.
- **A code change that turns trim bits on** upsets the DAC for about 4 µs (design note 16). The trim logic waits
  9 whole periods after each code change; a system that changes TRIM while the converter runs sees some periods up to 7%
  short and 70% long for about 4 µs (design note 16, a scratch run); on the code-step bench the period stays within
  0.05% of its settled value 6–10 periods after 15 → 16, 16 → 15 or 0 → 31 (CI, extracted core; design note 36).
- **Thin margins** (CI figures, extracted core): the trimmed error +0.76% (fast, sample 8) against ±1%; each trim run's bound 0.875% at most (fast, sample 6) against 0.9%; the discharge
  share at fast, code 2, 11.13% against 12%; cmp_vl's first tail headroom at slow 50.8 mV against the 50 mV rule.
- **The model** (model/rowramp_model.sv) is characterised at 27 °C and 1.20 V (the search point); it does not model
  bias settling (its first DCHG edge comes at about 0.9 µs in the logic bench's powerup case, the macro
  ends its first discharge 1.44–1.66 µs after the supply in the CI ramp bench) nor supply or temperature
  drift. Its use is the trim search and an SoC's top-level simulation at that point.
- **Not checked**: latch-up spacing and metal density of the core (antenna rules are checked in CI); noise and jitter (ngspice has no
  periodic noise analysis; no estimate is given here).
