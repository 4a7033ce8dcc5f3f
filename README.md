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
           ramp_core = trim_dac + ramp_mirror + capacitor: drawn (layout/ramp_core.tcl), common centroid, extracted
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

The datasheet is doc/datasheet.md (pins, conditions, the electrical characteristics with the source of each
figure, the main curves); the tester's procedure is doc/trim-procedure.md.

Every figure below is from the `signoff run signoff/rowramp.toml` and `signoff run signoff/ramp_core.toml` of .ci/run
on a clean clone (2026-12-24, commit 7c4c243, 8 cores, exit 0 in 52 min 30 s, 22,895 CPU-s on a host 1.9 times
slower a run than that of the earlier runs; every figure of the rows below is the same as in the run of 3df9b51;
corners typ: tt 1.20 V 27 °C; slow: ss 1.08 V −40 °C, passives wcs; fast: ff 1.32 V 85 °C, passives bcs; 10
fixed-seed mismatch samples where the row asks). The ramp core (trim DAC, mirrors, capacitor) is drawn and every
macro run simulates it extracted (capacitance only); the ladder, comparators and latch are schematics with estimated
wire loads. So "extracted core" below means: the core from its layout, the rest from the schematic. "model" is the
real-number model (model/rowramp_model.sv) with its parameters from the in-place characterisation of the same corner
and sample. Verdicts: ramp_core **SIGNOFF PASS**; rowramp **SIGNOFF OPEN**: every locked row of the specification
met, and every project row but six: code_step_settle (the period settles 6–10 periods after a code step against 2)
and five of the eight headroom rows (Vds − Vdsat of the core's mirror, reference, cascode and unit devices, below 50
mV at the cascoded input diodes), which stand in signoff/pending. CI's cost by bench: doc/design_review.rst, "CI
time"; 8,809 CPU-s on the host of 3df9b51, 22,895 on that of 7c4c243 (21,473 in a second clean-clone run there, of
a9deaef, documents changed only: exit 0 in 50 min 8 s, the same figures), over the 10,000 asked, so the CI budget
stands open in signoff/pending.

| row (specification) | limit | figure | where | standing |
|---|---|---|---|---|
| oscillates_typ: frequency at code 16 from power-up | 1.90–2.10 MHz | 2.047 MHz | typ | met (extracted core) |
| oscillates_all | 1.50–2.50 MHz | 1.857–2.273 MHz | slow–fast | met (extracted core) |
| discharge_time, codes 2 and 29 | 9–12% | 9.95–11.13% | slow code 29 – fast code 2 | met (extracted core) |
| nonlinearity, 5–85% of the period, codes 2 and 29 | ≤ 1% | ≤ 0.430% | fast code 2 | met (extracted core) |
| undershoot below VL, codes 2 and 29 | ≤ 30 mV | ≤ 18.0 mV | slow code 29 | met (extracted core) |
| overshoot above VH, codes 2 and 29 | ≤ 10 mV | ≤ 3.7 mV | slow code 29 | met (extracted core) |
| range_low_end: f(code 2) | ≤ 2.00 MHz | ≤ 1.925 MHz | fast, sample 6 of 10 | met (extracted core) |
| range_high_end: f(code 29) | ≥ 2.00 MHz | ≥ 2.097 MHz | slow, sample 3 of 10 | met (extracted core) |
| supply_current at code 16 | ≤ 170 µA | 149.9 µA | typ | met (extracted core) |
| start_up: end of the first discharge after 90% of the supply (rising in 0.2 µs with VREF, IREF from an ideal source, and the trim bits) | ≤ 3 µs | 1.44–1.66 µs | slow | met (extracted core) |
| trimmed_freq: the trim logic's search against the model at 27 °C, 1.20 V, then one 64-period count on transistors (d_cosim) | ±1.0% | −0.62 to +0.76% | fast, sample 8 | met (extracted core; code from the model) |
| model_agreement: the model's period against the count's, same corner, sample and code | ±1% | −0.038 to +0.013% | typ, sample 5 | met (model against extracted core) |
| held_code_drift, the model-searched code held at 9 points of supply and temperature | ±3% | −1.22 to +1.22% | slow, 85 °C, 1.20 V | met (extracted core); the stretch row ±2% is met too |
| dac_step (ramp_core), 10 samples a corner | ≤ 1.6% | ≤ 1.511% | slow, sample 3 | met (extracted core, every unit its own device) |
| logic_bench: failed checks of the trim logic's bench around the model | 0 | 0 | 208 checks in 32 cases | met |
| logic_reset: unknown outputs after reset (Icarus) | 0 | 0 | | met |
| flow_setup_slow / flow_hold_slow (5% derate) | ≥ 0 ns | 4.91 / 0.183 ns | the kit's slow stdcell corner | met (flow) |
| flow_setup_fast / flow_hold_fast (5% derate) | ≥ 0 ns | 6.03 / 0.123 ns | the kit's fast stdcell corner | met (flow) |
| flow_routed: violations after detailed routing | 0 | 0 | | met (flow) |

The project's own rows, all met in the same runs but code_step_settle (extracted core, the model, or the comparators'
schematic block benches): the model's largest frequency step between codes 1.411–1.422% of f(16) (limit 1.6%,
model_freq_step); trim_budget, each trim run's bound (half the step of its own model table at the searched code
toward the target, its model error, one count), 0.670–0.875% (fast, sample 6; limit 0.9%); undershoot / overshoot
under mismatch, codes 2 and 29, 3 corners × 10 samples: ≤ 22.3 mV (fast code 29, sample 7) / ≤ 6.2 mV (fast code 29,
sample 2) against 30 / 10 mV; DCHG pulses before the first ramp: 0 in every run (code 16 at each corner, and the 60
mismatch runs); the DAC's slew assist off at the end of each run (its enable ≤ 6.7 µV, limit 0.1 V); cmp_vh's delay
from its trip level 4.21 / 4.48 / 4.18 ns (typ / slow / fast; budgets 6 / 7 / 7 ns); cmp_vl's delay to the steering
gate 2.32 / 2.66 / 2.14 ns (budgets 2.5 / 3.0 / 2.5 ns); every comparator tail's headroom Vds − Vdsat ≥ 50.8 mV
(cmp_vl's first tail at slow; rule 50 mV); dac_step_nominal 1.47% at typ; the VL tap's kick at the crossing ≤ 4.24 mV
(fast code 29, sample 6; limit 5 mV, vl_tap_kick); the steering phases both above VDD/2 after the supply reaches 90%
for at most 0.35 ns (slow, code 29, sample 5; phases_complementary and phases_complementary_mismatch, limit 1 ns);
after a code step on the running macro (15 → 16 → 15 and 0 → 31 → 0, three corners, benches/step.sp) the mean period
over DCHG edges 10 to 74, the trim logic's count window, within −0.0017 to +0.0001% of the settled period
(code_step_count_window, limit 0.05%); after IREF and VDD steps of 2% on the running macro (code 16, three corners,
benches/loop_step.sp) the bias-loop nodes (IREF's diode, NCD, NCAS, PG, PGC, IOUT, as means over whole periods)
overshoot by at most 2.68% of their change (NCAS, slow; limit 10%, loop_step_overshoot) and settle within 2 whole
periods (limit 2, loop_step_settle), and the slew assist's enable stays at 0.38 mV or less (loop_step_assist_off,
limit 0.1 V); headroom, Vds − vdss over the settled periods, codes 2 and 29, three corners (benches/headroom.py, limit
50 mV): met by the fixed units' cascode (224 mV), P1/P2 (69 mV, slow) and the bias-line diodes (123 mV); not met by
the IREF reference (−37 mV, slow), its cascodes (−105 mV, fast), the PMOS units (30 mV, fast), the mirror's bottom
devices (−23 mV, typ) and its cascodes (−154 mV, fast) (design note 38). Not met: code_step_settle, the whole periods after a step before the period
stays within 0.05%: 6–10 (fast, 0 → 31) against 2 (design note 36). Planted faults: each caught: cmp_vh's inputs
swapped (cmp_vh_delay_typ: 111.6 ns), the search's comparison reversed in the RTL (logic_bench: 41 failed checks), the
watchdog blind to an unknown DCHG (logic_bench: 3 failed checks, case direct_trim_unknown), one unit short in the
DAC's 8-group (dac_step_nominal in ramp_core; and, through the in-place characterisation, the model's step
model_freq_step: 2.77–2.78% at the three corners), a missing via in the core (lvs).

At typ, code 16 (`make ramp`; extracted core): 2.047 MHz, discharge share 10.43%, nonlinearity 0.31%, undershoot
14.4 mV, overshoot 2.5 mV, supply current 149.9 µA, start 1.60 µs, periods settled to 0.05% after 3.7 µs, the VL tap
moved 3.4 mV at the crossing, and the comparators' in-circuit delays to the steering gate were 2.38 ns (VL, its
built-in threshold included) and 2.06 ns (VH, from the nominal VH; it trips 1–3 mV below it) (the same .ci/run).
The crossings of the specification's ranges (slow and cold, fast and hot at 1.08 V, passives against transistors)
hold every ramp row: doc/crossings.md (run on the core before its antenna bridges and ND's move; not run again).

The drawn core (doc/plots/ramp_core.png; 274 × 412 µm, 0.113 mm²): the DAC's 227 unit sources in one
common-centroid array inside a ring of dummies, the NMOS mirror and its cascodes about a common centroid, the charge
pair interdigitated, four capacitor units in a 2 × 2 array; the trim-bit tracks reach their gates over short Metal5
bridges, so the kit's antenna deck passes (`make antenna`, in CI), and ND's spine runs between VSS's and an empty
track, 24 µm from PB. Extracted (Magic, capacitance only), RAMP carries 31.9 fF of wiring (21.0 fF of it to VSS,
2.7 fF to PH); C(ND–PB) 0.17 fF; the gate line PG 2.8 pF on its 24 pF of gates (not measured again).

![ramp core layout](doc/plots/ramp_core.png)

## Set-up and use

Two commands on a fresh machine of this project's kind (the chip tools, the IHP SG13G2 kit under $PDK_ROOT and the
`signoff` command are part of it):

    make ramp      # the main job: netlists every xschem leaf, draws and extracts the core, then runs the whole
                   # macro at the typical corner (code 16, from a supply ramp), printing its figures
    make test      # the tests of the project's measurements and bench scripts (python3 -m pytest -q tests)

`make test` installs numpy, pytest and matplotlib with pip if they are missing. CI (.ci/run) runs
the tests, builds everything from source (`make netlist layout extracted`: the xschem netlists, the core's GDS from
its Magic script, and its extraction), runs the kit's antenna deck on every drawn cell (`make antenna`; sign-off
does not check antennas, and a violation fails CI) and then `signoff run` whole on each configuration in signoff/,
and prints signoff/pending. `make crossings` runs the crossings of the specification's ranges once, outside CI, and writes
doc/crossings.md; `make layout-plot` redraws doc/plots/ramp_core.png. `make logic` runs the trim logic's bench
and reset test, `make flow` the logic through the kit's stock OpenROAD flow, and `make plots` redraws the
datasheet's curves from the last `make signoff`.

The flow replaces the platform's routing tracks on Metal1-5 with tracks on the standard cells' grid
(flow/make_tracks.tcl: horizontal at 0.42 µm, the cells' pin pitch; vertical at 0.48 µm, the site width), where the
platform's run Metal1 and Metal3 horizontal at 0.48 µm, Metal2 and Metal4 vertical at 0.42 µm and Metal5 vertical at
3.48 µm. Both route with 0 violations and positive slack at both corners; on one run each (flow/run.py, 2 threads)
the platform's tracks took 329 s wall and 540 CPU-s, these 158 s and 231 CPU-s, so they are kept for the time. The
routed GDS went once through the kit's KLayout DRC (run_drc.py, 151 s): every rule clean except the nine minimum
density rules, since the block has no fill (Activ 19.4% against 35%, Metal1-5 0.6-16.4% against 35%, TopMetal1/2
13% against 25%); fill belongs to the integration. That DRC is not part of CI. The tools beyond ngspice, xschem, Magic and KLayout: Icarus
Verilog (the logic's benches, the model search and the d_cosim count), Yosys and OpenROAD with the flow scripts in
$FLOW_HOME.

The project needs `signoff`, this machine's tested sign-off command (`signoff help`): it runs the benches at the
typical, slow and fast corners with fixed-seed mismatch where the specification asks, and holds each figure to the
locked limits (signoff/*.limits.toml, copies of the specification owner's files). Its last line is the verdict, and
only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, the one
list of unmet rows and unbuilt parts, with the reason for each.

## Files

| path | what |
|---|---|
| xschem/ | leaf cells (ladder, trim_dac, ramp_mirror, ramp_core, cmp_vl, cmp_vh, ramp_latch) and xschemrc |
| spice/rowramp.spice | the macro: the leaves wired together, with estimated wire loads between the blocks |
| layout/ramp_core.tcl | the core drawn in Magic on the kit's device generators: the DAC's common-centroid unit array with its dummy ring, the interdigitated mirrors, the four capacitor units; `make layout` |
| layout/res_marks.py, layout/sim_netlist.py, layout/plot_layout.py, layout/antenna.py | the rhigh marker layers Magic leaves out of the GDS; the extracted core as the macro benches simulate it (dummies dropped, parallel units merged, devices named by their nets, every capacitor kept; `make extracted`); the layout plot; the reader of the kit's antenna report (`make antenna`) |
| benches/ramp.sp | the whole macro from a supply ramp at a code; benches/measure.py reads its waveforms |
| benches/dac.sp | the core's charge current at all 32 codes (DC, RAMP held at mid-ramp) |
| benches/trim.py | the trim, drift and model command benches: the in-place characterisation (once for the nine drift points of a corner), the trim logic's search against the model, then one transistor count at the code (trim), the code held over supply and temperature (drift), or the model's figures alone (model) |
| benches/step.sp, benches/step.py | the code-step bench (15 → 16 → 15 and 0 → 31 → 0 on the running macro, PWL trim bits) and its measurement: the periods until the period settles, and the mean over the trim logic's count window after each step |
| benches/headroom.py | the headroom command bench: benches/ramp.sp at the row's code with Vds and PSP's vdss of every rated mirror, reference, cascode and unit device saved (found in the core by their nets), and the smallest Vds - vdss of each group over the settled periods |
| benches/loop_step.sp, benches/loop_step.py | the bias-loop step bench (IREF and VDD stepped 2% and back at code 16) and its measurement: each loop node's mean over whole periods, its overshoot and settling, the slew assist's enable |
| benches/char.sp, benches/model_params.py | the in-place characterisation (the DC charge current at every code in one sweep, transients at codes 4 and 24, one ngspice session on the macro's netlist) and the model's parameters from it (C and KDCHG as straight lines in the code) |
| benches/count.sp, benches/logic/ | the macro at the searched code with the trim logic counting in ngspice's d_cosim (Icarus; count_top.sv), and the model search's top (search_top.sv) |
| model/rowramp_model.sv | the real-number SystemVerilog model: the period equation event by event, parameters from a file that the characterisation writes |
| rtl/rowramp_trim.sv | the trim logic (synthesisable SystemVerilog): counter, successive-approximation search, measure mode, watchdog, nvm_code pass-through |
| tb/ | the logic's self-checking bench around the model and its reset test (Icarus); tb/logic.py runs both (`make logic`) |
| flow/ | the trim logic through the kit's stock OpenROAD flow: flow/run.py, config.mk, constraint.sdc (`make flow`) |
| benches/measure.py | the project's measurements (frequency, discharge share, nonlinearity, undershoot, overshoot, supply current, start time, DCHG pulses before the first ramp, settling, the steering phases' overlap, DAC step) |
| benches/blocks/ | block benches: the comparators' delay (sign-off benches with the plan's budgets) and offset, the core's switching and power-up |
| benches/crossings/ | the crossings configuration and its runner (`make crossings`) |
| signoff/ | sign-off configurations, locked limits, pending list |
| tests/ | tests of the measurements and bench scripts; tests/cases/ holds inputs written here; tests/faults/ the planted faults |
| doc/ | the datasheet, the trim procedure, design notes (failures met, cause, fix; loops), the design-review table (doc/design_review.rst, with the CI time by bench), the crossings (generated), plots/ (doc/plots/make_plots.py, `make plots`, and the layout plot) |
