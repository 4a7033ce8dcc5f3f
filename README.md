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

RESULTS_TABLE

## Set-up and use

Two commands on a fresh machine of this project's kind (the chip tools, the IHP SG13G2 kit under $PDK_ROOT and the
`signoff` command are part of it):

    make ramp      # the main job: netlists every xschem leaf, then the whole macro at the typical corner
                   # (code 16, from a supply ramp), printing its figures
    make test      # the tests of the project's measurements and bench scripts (python3 -m pytest -q tests)

`make test` needs numpy and pytest (`python3 -m pip install numpy pytest`; .ci/run installs them). CI (.ci/run) runs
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
