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
| DR3 | the DAC step fails 1.6% under mismatch | 52 fixed units, binary groups of separate 2u/18u PMOS units (sigma about 0.44% a unit), cascoded legs | `signoff run signoff/ramp_core.toml`: dac_step on the schematic, worst 1.517% over 3 corners x 10 samples (limit 1.6%); the bench prints the 15->16 carry DNL, -0.023 to +0.062 LSB (`signoff sim signoff/ramp_core.toml dac`) | handled on the schematic; the row waits for the drawn core |
| DR4 | held-code drift carries the trim residual | drift bench: code from the search at 27 C, 1.20 V, held at each of the 9 points | `signoff run signoff/rowramp.toml`, held_code_drift -1.78 to +1.23% over the 27 points (limit 3%, stretch 2%); the supply and temperature terms of the charge current from the DAC bench at typ: -0.38% at -40 C, +0.83% at 85 C (`signoff sim signoff/ramp_core.toml dac --at temp=-40,27,85`, an earlier netlist of the same core) | handled on the schematic (the code comes from the stand-in search, not the model) |
| DR5 | input-pair tails out of headroom at slow | PMOS pair in moderate inversion for cmp_vl, NMOS pair for cmp_vh | comparator delay benches print the tail's Vsd and Vdsat (model's vdss) at slow: cmp_vl margin 12 mV (rule: 50 mV), cmp_vh 228 mV | open (cmp_vl) |
| DR6 | no room for offset in undershoot/overshoot | offsets measured on block benches | locked rows met at every corner (undershoot worst 27.4 mV, overshoot 5.2 mV, fast, code 29); under mismatch 34.6 mV and 12.3 mV (fast, code 29, 10 samples); the project's own mismatch rows are not written yet | open |
| DR7 | bias settling eats the start-up time; benches read unsettled periods | benches/measure.py measures only the periods after the first one within 0.05% of its predecessor and prints settle_us and period_change_ppm; start_us from 90% of the supply | ramp bench: start_us 1.9–2.3 us (limit 3 us), settle_us 4.0–5.2 us, period-to-period change under 4 ppm in measured periods | open: the start-up row is met, but the bias settles in about 4 us, not the planned 1 us |
| DR8 | switching charge and tap kickback outside the period equation | taps of 2 pF; the ramp bench prints the VL tap's disturbance | ramp bench, vl_tap_dev_mv: 3.7–5.9 mV (plan 1 mV); the model's per-code times are not built | open |
| DR9 | DCHG's load in the tenfold path | DCHG from its own two-stage buffer; the steering switches from their own inverters; the bench loads DCHG with 0.5 pF + 5 fF | ramp bench (every run): DCHG at 0.505 pF; it prints td_vl_ns, from RAMP crossing the nominal VL to the steering phase PH (the discharge switch's gate) falling, latch and driver included: 3.58 / 3.74 / 3.48 ns at code 16 (typ / slow / fast; plan 2.5 / 3.0 / 2.5 ns), and td_vh_ns 5.57 / 6.44 / 4.70 ns (plan 6 / 7 / 7 ns) (.ci/run, signoff run signoff/rowramp.toml) | handled: DCHG's load is out of the tenfold path; td(VL) itself misses the plan (docs/design-notes.md, 6) |
| DR10 | CI time not budgeted | CPU time measured; drift and trim use the one-count DAC-law estimate refined on transistors | see "CI time" below | handled |
| R2-1 | the production trim is lost at the first power cycle: the code lives only in a register on the tester clock | rule for the trim logic (not built): rowramp_trim takes a stored code from the SoC's non-volatile memory and passes it to TRIM4..0 without the tester clock whenever test mode is off; the logic bench checks it with the clock stopped | — | not built yet (signoff/pending: trim_logic) |
| R2-2 | the waveform rows that need the extracted core are planned on the schematic core | rule for the drawn core (not built): the ramp deck includes the ramp_core netlist extracted in the same CI run, fails if it is missing, and prints the netlist's origin beside nonlinearity, undershoot and overshoot | — | not built yet (signoff/pending: extracted_waveform_rows) |

## CI time (DR10)

Measured on the run of `signoff run signoff/rowramp.toml` on 8 cores (schematic netlists, all rows): every
simulation of the macro is benches/ramp.sp, 8 us of transient from the supply ramp, about 16 periods at 2 MHz.

| bench | simulations | mean time a simulation (8 in parallel) | per simulated period |
|---|---|---|---|
| ramp (3 corners, codes 2/16/29, 10 samples at codes 2 and 29) | 69 | 35.1 s | about 2.2 CPU-s |
| trim (30 invocations: f(16), the estimate, its neighbour; the held count is the search's run) | 86 | 36.6 s | about 2.3 CPU-s |
| drift (27 invocations: the same search, then the held code at the point) | 96 | 34.3 s | about 2.1 CPU-s |

In all about 8,900 CPU-s of ngspice, 19 minutes of wall time for rowramp's rows on 8 cores (measured: 18 min
57 s in one run, 19 min 14 s in .ci/run). The whole of .ci/run on a clean clone with an empty HOME took 30 minutes
on 8 cores (40 minutes in the first such run, on the commit before): tests and netlists under a minute, ramp_core
48 s, rowramp's rows 19 min 14 s, and the planted comparator fault 9 min 48 s: its faulty circuit runs near 88 MHz,
about 525 periods in the bench's 8 us, at the same integration settings. That is at the 30-minute aim and inside
the 120-minute limit. On a 2-core machine the same work would take about four times as long (about 2 hours 40 minutes), past the limit: there the fault would need a
shorter bench of its own and the drift bench fewer points a corner.
The integration settings that stopped the "Timestep too small" failures (docs/design-notes.md, 4) cost about 70%
more CPU time a run than the first settings (36 s against 21 s, the same 69 runs 8 at a time).

## Second review (R2)

Both cases held for the plan: the plan had no path from a stored code to TRIM without the tester, and no step that put
the extracted core into the ramp deck. Each is written as a rule on the part not built yet and stands in
signoff/pending until that part lands.
