# rowramp — design-review table

The project's own table of the plan's design review (DR1–DR10, held on the plan before any circuit existed) and of a
second review's cases (R2-1, R2-2): for each finding, the fix as built, the test or run that shows it handled, and
its standing. "Run" names the command that made a figure; every figure here is from the schematic (no block is
drawn yet) unless it says otherwise. Standings: handled (the test exists and passes), open (built, and a figure or
a part of the fix still misses), not built yet.

| id | finding (short) | fix as built | test or run | standing |
|---|---|---|---|---|
| DR1 | model and transistors see different mismatch | the trim bench runs every simulation of one sample on the same sign-off header (one seed, the macro's netlist in one parse order) | none yet: the model and the draw-printing run are not built | not built yet |
| DR2 | the dead-ramp watchdog fires at power-up | — (trim logic) | — | not built yet |
| DR3 | the DAC step fails 1.6% under mismatch | 52 fixed units, binary groups of separate 2u/18u PMOS units (sigma about 0.44% a unit), cascoded legs | `signoff run signoff/ramp_core.toml`: dac_step on the schematic, worst DAC_STEP over 3 corners x 10 samples; the bench prints the 15->16 carry DNL, DAC_DNL | handled on the schematic; the row waits for the drawn core |
| DR4 | held-code drift carries the trim residual | drift bench: code from the search at 27 C, 1.20 V, held at each of the 9 points | `signoff run signoff/rowramp.toml`, held_code_drift: DRIFT_RESULT | DRIFT_STANDING |
| DR5 | input-pair tails out of headroom at slow | PMOS pair in moderate inversion for cmp_vl, NMOS pair for cmp_vh | comparator delay benches print the tail's Vsd and Vdsat (model's vdss) at slow: cmp_vl margin 12 mV (rule: 50 mV), cmp_vh 228 mV | open (cmp_vl) |
| DR6 | no room for offset in undershoot/overshoot | offsets measured on block benches | locked rows met at every corner (undershoot worst 27.4 mV, overshoot 5.2 mV, fast, code 29); under mismatch 34.6 mV and 12.3 mV (fast, code 29, 10 samples); the project's own mismatch rows are not written yet | open |
| DR7 | bias settling eats the start-up time; benches read unsettled periods | benches/measure.py measures only the periods after the first one within 0.05% of its predecessor and prints settle_us and period_change_ppm; start_us from 90% of the supply | ramp bench: start_us 1.9–2.3 us (limit 3 us), settle_us 4.0–5.2 us, period-to-period change under 4 ppm in measured periods | open: the start-up row is met, but the bias settles in about 4 us, not the planned 1 us |
| DR8 | switching charge and tap kickback outside the period equation | taps of 2 pF; the ramp bench prints the VL tap's disturbance | ramp bench, vl_tap_dev_mv: 3.7–5.9 mV (plan 1 mV); the model's per-code times are not built | open |
| DR9 | DCHG's load in the tenfold path | DCHG from its own two-stage buffer; the steering switches from their own inverters; the bench loads DCHG with 0.5 pF + 5 fF | ramp bench (every run): DCHG at 0.505 pF; td(VL) to the steering gate not yet measured apart | handled (td to the gate: not built yet) |
| DR10 | CI time not budgeted | CPU time measured; drift and trim use the one-count DAC-law estimate refined on transistors | see "CI time" below | handled |
| R2-1 | the production trim is lost at the first power cycle: the code lives only in a register on the tester clock | rule for the trim logic (not built): rowramp_trim takes a stored code from the SoC's non-volatile memory and passes it to TRIM4..0 without the tester clock whenever test mode is off; the logic bench checks it with the clock stopped | — | not built yet (signoff/pending: trim_logic) |
| R2-2 | the waveform rows that need the extracted core are planned on the schematic core | rule for the drawn core (not built): the ramp deck includes the ramp_core netlist extracted in the same CI run, fails if it is missing, and prints the netlist's origin beside nonlinearity, undershoot and overshoot | — | not built yet (signoff/pending: extracted_waveform_rows) |

## CI time (DR10)

CI_TIME

## Second review (R2)

Both cases held for the plan: the plan had no path from a stored code to TRIM without the tester, and no step that put
the extracted core into the ramp deck. Each is written as a rule on the part not built yet and stands in
signoff/pending until that part lands.
