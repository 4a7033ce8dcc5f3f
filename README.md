# rowramp

rowramp is a 2.00 MHz PWM ramp generator, a hard analog macro on IHP SG13G2 (sg13_lv devices only), for the buck
converter that feeds a radio SoC's RF regulators. A 5-bit production trim sets the frequency. The ramp uses
controlled discharge ("Low-Power CMOS Ramp Generator Circuit for DC-DC Converters", sections 3 and 4): a 3.0 pF
cap_cmim capacitor charges with Ichg for 90% of the period and discharges with a mirrored Idchg = 9·Ichg for the last
10%, from VL = 0.40 V to VH = 0.70 V, so the VL comparator needs nanoseconds rather than a reset switch's
sub-nanosecond response. Supply 1.08–1.32 V, −40 to 85 °C.

```
 VREF 0.80 V ─► ladder (8 × rppd, taps 2 pF) ─► VH 0.70 V ───► cmp_vh (NMOS pair, slow) ──► SET ─┐
                                            └─► VL 0.40 V ───► cmp_vl (PMOS pair, fast) ──► RST ─┤
 IREF 10 µA ─► trim_dac ◄─ TRIM4..0                                  ▲           ▲          ramp_latch
                 │ I(c) = (52 + c)·ILSB, IBL/IBH bias sinks          │           │   (SR, own drivers)
                 ▼                                                   │           │           │
             ramp_mirror: P charge Ichg = I(c)/4 ─┬─(keep-alive)─► RAMP ─────────┘           ├─► DCHG (own buffer)
                          N discharge 9·Ichg ─────┘                  │ 4 × cap_cmim 0.75 pF   │
                          ◄── steering phases PH / PHB ──────────────────────────────────────┘
           ramp_core = trim_dac + ramp_mirror + capacitor (to be drawn as one common-centroid array)
```

| pin | what |
|---|---|
| VDD, VSS | supply, 1.08–1.32 V |
| VREF | 0.80 V bench reference, loaded by the ladder (about 158 kΩ) |
| IREF | 10 µA bench reference current sourced into the pin (cascoded NMOS diode to VSS) |
| TRIM4..TRIM0 | trim code, CMOS levels; 16 = untrimmed; the frequency rises with the code |
| RAMP | 0.40 → 0.70 V ramp, for a PWM comparator gate (≤ 50 fF) |
| DCHG | high while discharging (10% of the period): the converter's clock; ≤ 0.5 pF |

## Results

Every figure below is from the schematic (no block is drawn yet), from the `signoff run signoff/rowramp.toml` and
`signoff run signoff/ramp_core.toml` of .ci/run on a clean clone (2026-12-23, 8 cores; corners typ: tt 1.20 V 27 °C; slow: ss 1.08 V
−40 °C, passives wcs; fast: ff 1.32 V 85 °C, passives bcs; 10 fixed-seed mismatch samples where the row asks). The
verdict of both runs is SIGNOFF OPEN: what is not met or not built stands in signoff/pending.

| row (specification) | limit | figure | where | standing |
|---|---|---|---|---|
| oscillates_typ: frequency at code 16 from power-up | 1.90–2.10 MHz | 2.006 MHz | typ | met (schematic) |
| oscillates_all | 1.50–2.50 MHz | 1.823–2.237 MHz | slow–fast | met (schematic) |
| discharge_time, codes 2 and 29 | 9–12% | 9.94–10.23% | slow code 29 – fast code 2 | met (schematic) |
| nonlinearity, 5–85% of the period, codes 2 and 29 | ≤ 1% | ≤ 0.115% | fast code 2 | met on the schematic; the row asks for the extracted core (pending) |
| undershoot below VL, codes 2 and 29 | ≤ 30 mV | ≤ 27.4 mV | fast code 29 | met on the schematic; extracted core pending |
| overshoot above VH, codes 2 and 29 | ≤ 10 mV | ≤ 5.2 mV | fast code 29 | met on the schematic; extracted core pending |
| range_low_end: f(code 2) | ≤ 2.00 MHz | ≤ 1.901 MHz | fast, sample 8 of 10 | met (schematic) |
| range_high_end: f(code 29) | ≥ 2.00 MHz | ≥ 2.082 MHz | slow, sample 6 of 10 | met (schematic) |
| supply_current at code 16 | ≤ 170 µA | 144.4 µA | typ | met (schematic) |
| start_up: end of the first discharge after 90% of the supply | ≤ 3 µs | ≤ 2.28 µs | slow | met (schematic) |
| trimmed_freq at 27 °C, 1.20 V | ±1.0% | −0.74 to +0.63% | fast sample 10 | met with the DAC-law code estimate refined on transistors; the model search is not built (pending) |
| held_code_drift, 9 points of supply and temperature | ±3% | −1.78 to +1.23% | slow, 85 °C, 1.08 V | met (schematic); the stretch row ±2% is met too |
| model_agreement | ±1% | — | | not built (pending) |
| dac_step (ramp_core) | ≤ 1.6% | ≤ 1.517% | slow, 10 samples a corner | met on the schematic; the row asks for the drawn core (pending) |
| logic_bench, logic_reset, flow_* | | — | | not built (pending) |
| own rows (DR6): undershoot / overshoot under mismatch, codes 2 and 29 | ≤ 30 / ≤ 10 mV | up to 34.6 / 12.3 mV | fast code 29 | not met (pending) |

At typ, code 16 (`make ramp`): 2.006 MHz, discharge share 10.04%, nonlinearity 0.051%, undershoot 23.0 mV,
overshoot 4.4 mV, supply current 144.4 µA, start 2.15 µs, periods settled to 0.05% after 4.3 µs, the VL tap moved
4.7 mV at the crossing, and the comparators' in-circuit delays to the steering gate were 3.58 ns (VL) and 5.57 ns
(VH) (schematic, the same .ci/run). At power-up the latch may give DCHG pulses while the ramp is still low (before
the first ramp): the converter's clock sees them before the first real cycle (docs/design-notes.md, 5).

## Set-up and use

Two commands on a fresh machine of this project's kind (the chip tools, the IHP SG13G2 kit under $PDK_ROOT and the
`signoff` command are part of it):

    make ramp      # the main job: netlists every xschem leaf, then the whole macro at the typical corner
                   # (code 16, from a supply ramp), printing its figures
    make test      # the tests of the project's measurements and bench scripts (python3 -m pytest -q tests)

`make test` installs numpy and pytest with pip if they are missing. CI (.ci/run) runs
the tests, builds everything from source (`make netlist`) and then `signoff run` whole on each configuration in
signoff/, and prints signoff/pending.

The project needs `signoff`, this machine's tested sign-off command (`signoff help`): it runs the benches at the
typical, slow and fast corners with fixed-seed mismatch where the specification asks, and holds each figure to the
locked limits (signoff/*.limits.toml, copies of the specification owner's files). Its last line is the verdict, and
only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, the one
list of unmet rows and unbuilt parts, with the reason for each.

## Files

| path | what |
|---|---|
| xschem/ | leaf cells (ladder, trim_dac, ramp_mirror, ramp_core, cmp_vl, cmp_vh, ramp_latch) and xschemrc |
| spice/rowramp.spice | the macro: the leaves wired together, with estimated wire loads |
| benches/ramp.sp | the whole macro from a supply ramp at a code; benches/measure.py reads its waveforms |
| benches/dac.sp | the core's charge current at all 32 codes (DC, RAMP held at mid-ramp) |
| benches/trim.py | trim and held-code drift command benches (code from the DAC law, refined on transistors) |
| benches/measure.py | the project's measurements (frequency, discharge share, nonlinearity, undershoot, overshoot, supply current, start time, settling, DAC step) |
| benches/blocks/ | block benches used while designing (comparator delay and offset, core switching and power-up) |
| signoff/ | sign-off configurations, locked limits, pending list |
| tests/ | tests of the measurements and bench scripts; tests/cases/ holds inputs written here |
| docs/ | design notes (failures met, cause, fix) and the design-review table |
