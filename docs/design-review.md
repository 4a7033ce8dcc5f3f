# rowramp — design-review table

The project's own table of the plan's design review (DR1–DR10, held on the plan before any circuit existed) and of a
second review's cases (R2-1, R2-2): for each finding, the fix as built, the test or run that shows it handled, and
its standing; then the third review's findings (R3-1 to R3-10: corners and mismatch, the drawn core) and the fourth's (R4-1 to R4-3: the model, the trim logic and their faults). "Run" names
the command that made a figure, and each figure says whether it comes from the schematic or the extracted core (the
ramp core is drawn and extracted; the ladder, comparators and latch are schematics). Standings: handled (the test
exists and passes), open (built, and a figure or a part of the fix still misses), not built yet.

| id | finding (short) | fix as built | test or run | standing |
|---|---|---|---|---|
| DR1 | model and transistors see different mismatch | the trim bench characterises the blocks in place: one ngspice session on the macro's netlist (benches/char.sp: DC at every code with the RAMP fixture switched by alter/alterparam, transients at codes 4 and 24, reset between them keeps the draw); the count runs in a second process (d_cosim runs one analysis a process, design note 17) on the same header and the same macro, sources, loads and fixture in the same order | both decks print cmp_vl M1's delvto and factuo and the DAC's fixed units' delvto; trim.py fails unless equal (tests/test_trim.py both ways); in the CI run every one of the 30 trim runs passed it (draws_equal = 1) | handled |
| DR2 | the dead-ramp watchdog fires at power-up | watchdog 1024 tck between DCHG edges while busy, from start too; on error the code stays (16 in a search, code_in in measure); count 15 bits, saturating | logic bench cases powerup (model from 0 V, logic released at once), first_edge_late, ramp_stops_search, ramp_stops_measure, out_of_range_fast/slow, count_saturates, search_code_0/31 (no wrap); on transistors, each of the 30 trim counts releases the logic during the supply ramp and ended without error | handled |
| DR3 | the DAC step fails 1.6% under mismatch | 52 fixed units, binary groups of separate 2u/18u PMOS units (sigma about 0.44% a unit), cascoded legs; drawn as one common-centroid array with a dummy ring (layout/ramp_core.tcl) | `signoff run signoff/ramp_core.toml` (.ci/run): dac_step on the extracted core, 3 corners x 10 samples, worst 1.556% (slow, sample 3) (limit 1.6%); nominal 1.47% at typ (dac_step_nominal) | handled (extracted core) |
| DR4 | held-code drift carries the trim residual | drift bench: code from the search at 27 C, 1.20 V, held at each of the 9 points | `signoff run signoff/rowramp.toml` (.ci/run): held_code_drift -1.20 to +1.23% over the 27 points on the extracted core (limit 3%, stretch 2% met) | handled (the code comes from the stand-in search, not the model) |
| DR5 | input-pair tails out of headroom at slow | cmp_vl's pair at L = 0.5u with its bias at 0.25 uA/um; every tail's Vds - Vdsat printed by the comparator delay benches | rows cmp_vl_tail{1,2,3}_headroom and cmp_vh_tail{1,2,3}_headroom (at least 50 mV) at every corner in `signoff run signoff/rowramp.toml`: tightest cmp_vl tail 1 at slow, 50.8 mV; the crossings (docs/crossings.md): 51.5 mV slow and cold, 52.2 mV ss with bcs passives | handled (the margin at slow is 0.8 mV) |
| DR6 | no room for offset in undershoot/overshoot | cmp_vl with a built-in threshold 6-7 mV above the tap; cmp_vh with a doubled pair (17/16 fingers, trip 1-3 mV below VH) and rppd loads (design notes 9) | the project's rows undershoot_mismatch and overshoot_mismatch (codes 2 and 29, 10 samples, 3 corners) in `signoff run signoff/rowramp.toml` on the extracted core: at most 22.3 mV (fast code 29, sample 7) / 6.2 mV (fast code 29, sample 2) | handled (extracted core) |
| DR7 | bias settling eats the start-up time; benches read unsettled periods | slew assist on the DAC gate line (trim_dac.sch: sensor, sink, inverter, 10 uA leg); benches measure only settled periods (0.05%) and print settle_us | core power-up bench on the extracted core: charge current within 1% after 1.3-1.9 us and 0.05% after 2.4-3.3 us (was 2.3-2.6 / 3.1-3.7 us, schematic, no assist); start_up row 1.44–1.66 us (extracted core); the ramp bench shortened from 8 to 6.5 us | open: the start-up row is met; the 1 us settling budget is not (the line's own C/gm, about 0.4 us, sets the last approach: design notes 2, 10) |
| DR8 | switching charge and tap kickback outside the period equation | taps of 2 pF; cmp_vl's shorter pair kicks less; RAMP kept from switching nets in the layout (2.7 fF to PH); the model carries each comparator's tap kickback at the crossing (DVTAP), its trip offset (VOS), its delay to the steering phase (TD) and the changeover after it (TSW), from transients with real switching at two codes (design note 18) | ramp bench, vl_tap_dev_mv on the extracted core: 3.4 mV at typ, code 16 (plan 1 mV); model_agreement (the period the equation plus these terms gives, against the 64-period count at the searched code): −0.104 to +0.050%, 3 corners × 10 samples (CI, model against extracted core) | handled (the kickback is 3 mV, not 1: the model carries it) |
| DR9 | DCHG's load in the tenfold path | DCHG from its own two-stage buffer; the steering switches from their own inverters; the bench loads DCHG with 0.5 pF + 5 fF | ramp bench (every run): DCHG at 0.505 pF; td_vl_ns, from RAMP crossing the nominal VL to the steering phase PH falling, latch and driver included: 2.38 / 2.72 / 2.23 ns at code 16 (typ / slow / fast, extracted core, .ci/run; plan 2.5 / 3.0 / 2.5 ns), cmp_vl's built-in threshold included; the block-bench rows cmp_vl_delay and cmp_vl_delay_slow hold the budgets | handled |
| DR10 | CI time not budgeted | CPU time measured; drift and trim take their code from the model search; faults aimed at short benches | see "CI time" below: 45 minutes on 8 cores, of which the trim bench 30 invocations of about 400 s | open: over the 30 minutes by the trim bench's 64-period transistor counts (kept, as asked) |
| R2-1 | the production trim is lost at the first power cycle: the code lives only in a register on the tester clock | rowramp_trim: code = nvm_code combinationally whenever test_mode is low, with no tck | logic bench cases nvm_clock_stopped (several codes, no tck edge), test_mode_switch, ignored_test_mode_low; reset test (outputs known with tck stopped) | handled |
| R2-2 | the waveform rows that need the extracted core are planned on the schematic core | rowramp.toml gives ramp_core its layout with parasitics = "c" and the extraction that `make extracted` makes from it in the same CI run (layout/sim_netlist.py: dummies dropped, parallel units merged, every capacitor kept); a missing netlist fails the run | `signoff run signoff/rowramp.toml` in .ci/run: every ramp, trim and drift run simulates the extracted core (signoff prints "Extracted netlists") | handled |
| R3-1 | undershoot and overshoot under mismatch miss their own rows (34.6 / 12.3 mV) | see DR6 | undershoot_mismatch, overshoot_mismatch: at most 22.3 mV (fast code 29, sample 7) / 6.2 mV (fast code 29, sample 2) (extracted core, 60 runs each) | handled |
| R3-2 | about 22 uA of the supply feeds bias diodes only | IBL and IBH cut from 10 to 2.5 uA (1u/2u legs, the same L as the reference), each comparator's diode to 5u/1u so every ratio holds; the saved current spent on cmp_vl's third stage | supply_current at typ, code 16: 149.9 uA (extracted core; .ci/run) (limit 170 uA; 144 uA before the cut, 126 uA right after it) | handled |
| R3-3 | cmp_vl's first tail has 12 mV of headroom at slow | see DR5 | the tail headroom rows, every corner | handled |
| R3-4 | DCHG pulses before the first ramp | the latch's arming pair holds Q low until the first real reset; QB's pull-up skewed (design notes 11); measurement early_dchg_pulses (pulses before the first discharge from the top) | rows no_dchg_before_first_ramp (code 16, 3 corners) and no_dchg_before_first_ramp_mismatch (codes 2 and 29, 10 samples, 3 corners): 0 in every run | handled (with the bench's 0.2 us supply ramp; a 5 us ramp gives real cycles at the rising reference, design notes 11) |
| R3-5 | the gate line settles in 4 us, so benches run 8 us | see DR7 | ramp bench 6.5 us | open (see DR7) |
| R3-6 | crossings not run | benches/crossings (make crossings): each block's shortest bench and the ramp bench at codes 2 and 29, at ss cold with typical passives, ff hot at 1.08 V, ss with bcs passives, ff with wcs passives, on the extracted core | docs/crossings.md (generated; 20 cases, none failed to run): every ramp row holds (frequency at code 2 at most 1.818 MHz, at code 29 at least 2.368 MHz, discharge 9.97-10.95%, undershoot at most 21.8 mV, overshoot at most 4.5 mV, nonlinearity at most 0.39%); cmp_vl delay at most 2.70 ns (slow budget 3.0 ns) and 2.25 ns fast and hot (budget 2.5 ns); tail headroom at least 51.5 mV; DAC step at most 1.50% | handled: no block stopped working or missed a row, so no case became a row |
| R3-7 | loops and start-up not said | design notes, "Loops and start-up": no feedback amplifier, no self-biased block; the slew assist is a one-way loop | row slew_assist_off (its enable at the end of every run, 3 corners): at most 6.7 uV (limit 0.1 V); start_up | handled |
| R3-8 | a ramp that dies after settling still passes | measure.py reads tstop, fails a record short of it, fails every per-period figure when the last edge is more than 1.5 periods from the end, and takes the peaks to the end of the data (design notes 8) | tests/test_measure.py: the dying ramp and the short record (fail on the previous measure.py, pass now) | handled |
| R3-9 | the trim bench accepts an aborted run | trim.py fails on "timestep too small" and "simulation(s) aborted" and on a record short of tstop | tests/test_trim.py with tests/cases/aborted_run (a written log and record of such a run) | handled |
| R3-10 | the waveform rows are judged on the schematic core | see R2-2 | every ramp, trim and drift run on the extracted core | handled |
| R4-1 | a code that turns trim bits on upsets the DAC for about 4 us (PGC lifted by the inverters' charge), so a count 2 periods after a code step reads up to 0.3% off | the trim logic skips 8 whole periods after applying a code (counts from the 10th to the 74th DCHG edge) | scratch transient 16 -> 31 -> 0 (design note 16): within 0.05% 9 periods after the worst step; logic bench case measure checks the 10th edge | handled in the logic; a circuit fix (a stiff PGC) is open |
| R4-2 | the search, the model and the count: the model must be ten times tighter than its 1% row | model with per-comparator trip level, delay and changeover fitted at two codes, the DC table at every code (design note 18) | trim bench: model_agreement −0.104 to +0.050%, 3 corners × 10 samples; the model's fit at its own codes within 0.08% (CI) | handled |
| R4-3 | planted faults for the logic and for a slip the model carries | search_reversed (rtl comparison reversed) caught by logic_bench; dac_weight_slip_model (bit-3 group one unit short) moves the characterised Ichg(code), caught by model_freq_step on the model bench (3 runs) | CI fault runs: search_reversed caught by logic_bench (39 failed checks); dac_weight_slip_model caught by model_freq_step (2.76–2.78% against 1.6%, all 3 corners) | handled |

## CI time (DR10)

Measured in the .ci/run on a clean clone, 2026-12-23, commit 9f314ff, 8 cores, whose figures the README gives:
44 minutes 56 seconds in all (tests and the build of the netlists, layout and extraction about two minutes;
ramp_core: spec 216 s and its two faults 55 s; rowramp: spec 2,238 s and its three faults 167 s). Times a run are
from each run folder's files (first file written to the log closed), 8 runs at a time.

| bench | runs | mean time a run | CPU time |
|---|---|---|---|
| trim (30: the characterisation, about 85 s; the model search in Icarus, under 1 s; the 64-period count with the logic in d_cosim, about 38 us of transient) | 30 | 400 s | 12,007 s |
| drift (27: the characterisation, the model search, then the held code, 6.5 us) | 27 | 110 s | 2,963 s |
| ramp (3 corners; codes 2, 16, 29; 10 samples at codes 2 and 29) | 69 | 30.6 s | 2,112 s |
| model (3 corners: the characterisation and the model search) | 3 | 78 s | 233 s |
| cmp_vl_delay, cmp_vh_delay (block benches, 3 corners each) | 6 | 24.9 s | 149 s |
| logic (Icarus: the bench around the model and the reset test) | 1 | 8 s | 8 s |
| flow (the stock OpenROAD flow on 2 threads, then OpenSTA at each corner) | 1 | 110 s | about 220 s |
| dac (ramp_core: 3 corners x 10 samples and the nominal run, the core as extracted unit by unit) | 31 | 52.4 s | 1,624 s |

About 19,300 CPU-s in all. The run is 15 minutes past the 30-minute aim, and the trim bench alone is 62% of the
CPU: each of its 30 counts is about 38 us of the macro's transient (74 periods: the logic skips 8 after applying
the code, design note 16, then counts 64) with the tester clock's 200 million events a second passed between
ngspice and Icarus, about 300 s a count against 31 s for the ramp bench's 6.5 us. The counts are kept, as the
specification's trimmed_freq row asks for one count on transistors for every corner and sample. The drift bench
repeats the same characterisation at each of its nine points of a corner (benches share no results). On a 2-core
machine the same work would take about 2 hours 40 minutes.

## Second review (R2)

Both cases held for the plan: the plan had no path from a stored code to TRIM without the tester, and no step that put
the extracted core into the ramp deck. Each is written as a rule on the part not built yet and stands in
signoff/pending until that part lands.
