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
  @CIRUN@. Corners typ (tt, 1.20 V, 27 °C), slow (ss, 1.08 V, −40 °C, passives wcs), fast (ff, 1.32 V, 85 °C,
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

@TABLE@

## Curves

@PLOTS@

## Trim

The tester's procedure, the count window (3169–3232 tck for ±1%) and what an error means: docs/trim-procedure.md.
@TRIM@

## Layout and the trim logic

- The ramp core (trim DAC, mirrors, capacitor) is drawn in Magic (layout/ramp_core.tcl): 273 × 412 µm, the DAC's 227
  unit sources in one common-centroid array inside a ring of dummies, the NMOS mirror and its cascodes about a common
  centroid, the charge pair interdigitated, four capacitor units in a 2 × 2 array. DRC and LVS clean, extracted with
  capacitance only (signoff/ramp_core.toml: SIGNOFF PASS). The ladder, comparators and latch are schematic cells
  (xschem/) not yet drawn.
- RAMP carries 31 fF of extracted wiring, 2.7 fF of it to the steering phase PH.

![ramp core layout](plots/ramp_core.png)

- The trim logic rowramp_trim (rtl/rowramp_trim.sv) goes through the kit's stock OpenROAD flow on the
  ihp-sg13g2 standard cells (flow/run.py): @FLOWFIG@

## Known limits

- **Bias settling after power-up**: the DAC's gate line settles to 0.05% 2.4–3.3 µs after the supply (extracted core,
  core power-up bench; design notes 2 and 10), against a 1 µs plan; start-up (the end of the first discharge) is
  still within 1.4–1.9 µs and the first periods run up to about 1% fast.
- **A code change that turns trim bits on** upsets the DAC for about 4 µs (design note 16). The trim logic waits
  8 periods after each code change; a system that changes TRIM while the converter runs sees some periods up to 7%
  short and 70% long for about 4 µs.
- **Thin margins** (CI figures, extracted core): the DAC step @DACSTEP@ against 1.6%; the discharge share at fast,
  code 2, @DIS@ against 12%; cmp_vl's first tail headroom at slow 50.8 mV against the 50 mV rule.
- **The model** (model/rowramp_model.sv) is characterised at 27 °C and 1.20 V (the search point); it does not model
  bias settling (its first DCHG edge comes at about 0.9 µs, the macro's at 1.4–1.9 µs) nor supply or temperature
  drift. Its use is the trim search and an SoC's top-level simulation at that point.
- **Not checked**: antenna rules, latch-up spacing and metal density of the core; noise and jitter (ngspice has no
  periodic noise analysis; no estimate is given here).
