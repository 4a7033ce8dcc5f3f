==============================
rowramp -- design-review table
==============================

The project's own table of its design reviews: DR1-DR10 (held on the plan before any circuit existed), the second
review's cases (R2-1, R2-2), the third's (R3-1 to R3-10: corners and mismatch, the drawn core), the fourth's (R4-1 to
R4-3: the model, the trim logic and their faults), the review of the built design and the next-phase plan
(DR11-DR29), the review of the first repairs landing (DR30-DR35), and a datasheet finding (DR36). For each: the failing case, its severity (high: a row or an integrator's use can fail; medium: a margin
or a claim is wrong; low: a comment or a figure), the fix or the reason for none, the test or run that covers it, and
its standing. Severities of DR1-R4-3 and DR36 are assigned here; those of DR11-DR35 are the review's. "Run" names the command
that made a figure, and each figure says whether it comes from the schematic or the extracted core (the ramp core is
drawn and extracted; the ladder, comparators and latch are schematics). Standings: handled (the test exists and
passes), open (a figure or a part of the fix still misses), not built yet (a later step).

.. list-table::
   :header-rows: 1
   :widths: 6 22 6 26 26 14

   * - id
     - finding and failing case
     - severity
     - fix, or the reason for none
     - test or run
     - standing
   * - DR1
     - model and transistors see different mismatch
     - high
     - the trim bench characterises the blocks in place: one ngspice session on the macro's netlist (benches/char.sp: one DC sweep of the code with the RAMP fixture switched by alter, transients at codes 4 and 24; alter only, no reset, so one draw throughout); the count runs in a second process (d_cosim runs one analysis a process, design note 17) on the same header and the same macro, sources, loads and fixture in the same order
     - both decks print cmp_vl M1's delvto and factuo and the DAC's fixed units' delvto, the characterisation before its first and after its last analysis (DR28); trim.py fails unless all agree (tests/test_trim.py both ways); in the CI run every one of the 30 trim runs passed it (draws_equal = 1)
     - handled
   * - DR2
     - the dead-ramp watchdog fires at power-up
     - high
     - watchdog 1024 tck between DCHG edges while busy, from start too; on error the code stays (16 in a search, code_in in measure); count 15 bits, saturating
     - logic bench cases powerup (model from 0 V, logic released at once), first_edge_late, ramp_stops_search, ramp_stops_measure, out_of_range_fast/slow, count_saturates, search_code_0/31 (no wrap); on transistors, each of the 30 trim counts releases the logic during the supply ramp and ended without error
     - handled
   * - DR3
     - the DAC step fails 1.6% under mismatch
     - high
     - 52 fixed units, binary groups of separate 2u/18u PMOS units (sigma about 0.44% a unit), cascoded legs; drawn as one common-centroid array with a dummy ring (layout/ramp_core.tcl)
     - signoff run signoff/ramp_core.toml (.ci/run): dac_step on the extracted core, 3 corners x 10 samples, worst 1.556% (slow, sample 3) (limit 1.6%); nominal 1.47% at typ (dac_step_nominal)
     - handled (extracted core)
   * - DR4
     - held-code drift carries the trim residual
     - medium
     - drift bench: code from the search at 27 C, 1.20 V, held at each of the 9 points
     - signoff run signoff/rowramp.toml (.ci/run): held_code_drift -1.20 to +1.23% over the 27 points on the extracted core (limit 3%, stretch 2% met)
     - handled (the code comes from the model search)
   * - DR5
     - input-pair tails out of headroom at slow
     - medium
     - cmp_vl's pair at L = 0.5u with its bias at 0.25 uA/um; every tail's Vds - Vdsat printed by the comparator delay benches
     - rows cmp_vl_tail{1,2,3}_headroom and cmp_vh_tail{1,2,3}_headroom (at least 50 mV) at every corner in signoff run signoff/rowramp.toml: tightest cmp_vl tail 1 at slow, 50.8 mV; the crossings (doc/crossings.md): 51.5 mV slow and cold, 52.2 mV ss with bcs passives
     - handled (the margin at slow is 0.8 mV)
   * - DR6
     - no room for offset in undershoot/overshoot
     - high
     - cmp_vl with a built-in threshold 6-7 mV above the tap; cmp_vh with a doubled pair (17/16 fingers, trip 1-3 mV below VH) and rppd loads (design notes 9)
     - the project's rows undershoot_mismatch and overshoot_mismatch (codes 2 and 29, 10 samples, 3 corners) in signoff run signoff/rowramp.toml on the extracted core: at most 22.3 mV (fast code 29, sample 7) / 6.2 mV (fast code 29, sample 2)
     - handled (extracted core)
   * - DR7
     - bias settling eats the start-up time; benches read unsettled periods
     - medium
     - slew assist on the DAC gate line (trim_dac.sch: sensor, sink, inverter, 10 uA leg); benches measure only settled periods (0.05%) and print settle_us
     - core power-up bench on the extracted core: charge current within 1% after 1.3-1.9 us and 0.05% after 2.4-3.3 us (was 2.3-2.6 / 3.1-3.7 us, schematic, no assist); start_up row 1.44–1.66 us (extracted core); the ramp bench shortened from 8 to 6.5 us
     - open: the start-up row is met; the 1 us settling budget is not (the line's own C/gm, about 0.4 us, sets the last approach: design notes 2, 10)
   * - DR8
     - switching charge and tap kickback outside the period equation
     - medium
     - taps of 2 pF; cmp_vl's shorter pair kicks less; RAMP kept from switching nets in the layout (2.7 fF to PH); the model carries each comparator's tap kickback at the crossing (DVTAP), its trip offset (VOS), its delay to the steering phase (TD) and the changeover after it (TSW), from transients with real switching at two codes (design note 18)
     - ramp bench, vl_tap_dev_mv on the extracted core: 3.4 mV at typ, code 16 (plan 1 mV); model_agreement (the period the equation plus these terms gives, against the 64-period count at the searched code): −0.104 to +0.050%, 3 corners × 10 samples (CI, model against extracted core)
     - handled (the kickback is 3 mV, not 1: the model carries it)
   * - DR9
     - DCHG's load in the tenfold path
     - medium
     - DCHG from its own two-stage buffer; the steering switches from their own inverters; the bench loads DCHG with 0.5 pF + 5 fF
     - ramp bench (every run): DCHG at 0.505 pF; td_vl_ns, from RAMP crossing the nominal VL to the steering phase PH falling, latch and driver included: 2.38 / 2.72 / 2.23 ns at code 16 (typ / slow / fast, extracted core, .ci/run; plan 2.5 / 3.0 / 2.5 ns), cmp_vl's built-in threshold included; the block-bench rows cmp_vl_delay and cmp_vl_delay_slow hold the budgets
     - handled
   * - DR10
     - CI time not budgeted
     - medium
     - CPU time measured; drift and trim take their code from the model search; faults aimed at short benches
     - see "CI time" below
     - see DR21
   * - R2-1
     - the production trim is lost at the first power cycle: the code lives only in a register on the tester clock
     - high
     - rowramp_trim: code = nvm_code combinationally whenever test_mode is low, with no tck
     - logic bench cases nvm_clock_stopped (several codes, no tck edge), test_mode_switch, ignored_test_mode_low; reset test (outputs known with tck stopped)
     - handled
   * - R2-2
     - the waveform rows that need the extracted core are planned on the schematic core
     - medium
     - rowramp.toml gives ramp_core its layout with parasitics = "c" and the extraction that make extracted makes from it in the same CI run (layout/sim_netlist.py: dummies dropped, parallel units merged, every capacitor kept); a missing netlist fails the run
     - signoff run signoff/rowramp.toml in .ci/run: every ramp, trim and drift run simulates the extracted core (signoff prints "Extracted netlists")
     - handled
   * - R3-1
     - undershoot and overshoot under mismatch miss their own rows (34.6 / 12.3 mV)
     - high
     - see DR6
     - undershoot_mismatch, overshoot_mismatch: at most 22.3 mV (fast code 29, sample 7) / 6.2 mV (fast code 29, sample 2) (extracted core, 60 runs each)
     - handled
   * - R3-2
     - about 22 uA of the supply feeds bias diodes only
     - low
     - IBL and IBH cut from 10 to 2.5 uA (1u/2u legs, the same L as the reference), each comparator's diode to 5u/1u so every ratio holds; the saved current spent on cmp_vl's third stage
     - supply_current at typ, code 16: 149.9 uA (extracted core; .ci/run) (limit 170 uA; 144 uA before the cut, 126 uA right after it)
     - handled
   * - R3-3
     - cmp_vl's first tail has 12 mV of headroom at slow
     - medium
     - see DR5
     - the tail headroom rows, every corner
     - handled
   * - R3-4
     - DCHG pulses before the first ramp
     - high
     - the latch's arming pair holds Q low until the first real reset; QB's pull-up skewed (design notes 11); measurement early_dchg_pulses (pulses before the first discharge from the top)
     - rows no_dchg_before_first_ramp (code 16, 3 corners) and no_dchg_before_first_ramp_mismatch (codes 2 and 29, 10 samples, 3 corners): 0 in every run
     - handled (with the bench's 0.2 us supply ramp; a 5 us ramp gives real cycles at the rising reference, design notes 11)
   * - R3-5
     - the gate line settles in 4 us, so benches run 8 us
     - low
     - see DR7
     - ramp bench 6.5 us
     - open (see DR7)
   * - R3-6
     - crossings not run
     - medium
     - benches/crossings (make crossings): each block's shortest bench and the ramp bench at codes 2 and 29, at ss cold with typical passives, ff hot at 1.08 V, ss with bcs passives, ff with wcs passives, on the extracted core
     - doc/crossings.md (generated; 20 cases, none failed to run): every ramp row holds (frequency at code 2 at most 1.818 MHz, at code 29 at least 2.368 MHz, discharge 9.97-10.95%, undershoot at most 21.8 mV, overshoot at most 4.5 mV, nonlinearity at most 0.39%); cmp_vl delay at most 2.70 ns (slow budget 3.0 ns) and 2.25 ns fast and hot (budget 2.5 ns); tail headroom at least 51.5 mV; DAC step at most 1.50%
     - handled: no block stopped working or missed a row, so no case became a row
   * - R3-7
     - loops and start-up not said
     - low
     - design notes, "Loops and start-up": no feedback amplifier, no self-biased block; the slew assist is a one-way loop
     - row slew_assist_off (its enable at the end of every run, 3 corners): at most 6.7 uV (limit 0.1 V); start_up
     - handled
   * - R3-8
     - a ramp that dies after settling still passes
     - medium
     - measure.py reads tstop, fails a record short of it, fails every per-period figure when the last edge is more than 1.5 periods from the end, and takes the peaks to the end of the data (design notes 8)
     - tests/test_measure.py: the dying ramp and the short record (fail on the previous measure.py, pass now)
     - handled
   * - R3-9
     - the trim bench accepts an aborted run
     - medium
     - trim.py fails on "timestep too small" and "simulation(s) aborted" and on a record short of tstop
     - tests/test_trim.py with tests/cases/aborted_run (a written log and record of such a run)
     - handled
   * - R3-10
     - the waveform rows are judged on the schematic core
     - medium
     - see R2-2
     - every ramp, trim and drift run on the extracted core
     - handled
   * - R4-1
     - a code that turns trim bits on upsets the DAC for about 4 us (PGC lifted by the inverters' charge), so a count 2 periods after a code step reads up to 0.3% off
     - medium
     - the trim logic skips 9 whole periods after applying a code (counts from the 10th to the 74th DCHG edge)
     - scratch transient 16 -> 31 -> 0 (design note 16): within 0.05% 9 periods after the worst step; logic bench case measure checks the 10th edge
     - handled in the logic; the circuit fix is DR16
   * - R4-2
     - the search, the model and the count: the model must be ten times tighter than its 1% row
     - high
     - model with per-comparator trip level, delay and changeover fitted at two codes, the DC table at every code (design note 18)
     - trim bench: model_agreement −0.104 to +0.050%, 3 corners × 10 samples; the model's fit at its own codes within 0.08% (CI)
     - handled
   * - R4-3
     - planted faults for the logic and for a slip the model carries
     - medium
     - search_reversed (rtl comparison reversed) caught by logic_bench; dac_weight_slip_model (bit-3 group one unit short) moves the characterised Ichg(code), caught by model_freq_step on the model bench (3 runs)
     - CI fault runs: search_reversed caught by logic_bench (39 failed checks then; 41 in the bench's own run on a patched copy after three cases were added); dac_weight_slip_model caught by model_freq_step (2.76–2.78% against 1.6%, all 3 corners)
     - handled
   * - DR11
     - cascode bias lines do not follow the corners: at fast, code 29, N0C and MNRC 75-108 mV below Vdsat; N2C out of saturation below 0.45 V; at slow every bottom mirror device 9-30 mV below Vdsat (NCD, NCAS from rhigh dividers on VDD)
     - high
     - not changed yet: a first attempt (NCD from a replica, no input cascodes, long mirror units) met the headroom
       rule on every device (83 mV worst) but lost the range margin at slow and the code-step settling on the
       extracted core (design note 28); a second (NCD and NCAS from IREF-fed replicas, no rhigh divider) let the dac
       bench's DC sweep find a false operating point of its NCD loop in one slow sample, and showed that the cascoded
       input diodes cannot hold 50 mV at today's sizes whatever the bias does (design note 32); neither was kept
     - rows headroom_dac_ref, _dac_cas, _dac_unit, _dac_unit_cas, _mir_bot, _mir_cas, _mir_p, _bias (at least 50
       mV; benches/headroom.py: Vds - vdss of every rated device over the settled periods, codes 2 and 29, three
       corners, extracted core; design note 38): worst -37 / -105 / 30 / 224 / -23 / -154 / 69 / 123 mV, five unmet
       (`signoff sim signoff/rowramp.toml headroom`, nominal, 2026-12-24)
     - open: the five unmet rows in signoff/pending with their figures (two attempts recorded; the cascoded input
       diodes need new sizes, a redraw of the core)
   * - DR12
     - steering switches run as saturated cascodes (SWC up to 0.395 V, SWD 0.336 V at slow, code 29); keep-alive levels not where the comments say
     - medium
     - not changed yet: in the attempt of design note 28, SWC and SWD as transmission gates dropped 44 and 88 mV at
       slow, code 29, and kicked RAMP by about 3 mV more
     - the size comments in xschem/ramp_mirror.sch give the levels of a run at codes 2 and 29, three corners,
       extracted core (design note 39: at slow, code 29, SWC 0.395 V at the ramp's bottom, 0.14 V at its middle,
       0.045 V at its top; SWD 0.355 V at the top, 0.20 V at the middle; KC and KD swing with the steering); P2's
       headroom is row headroom_mir_p (69 mV at slow, met)
     - open: the sizes are not changed (three attempts recorded: transmission gates, design note 28, 44 and 88 mV
       at slow for about 3 mV more kick; four and three times the width, and SWC's body on its source, design note
       41, schematic core: SWC's drop at the ramp's bottom 0.337 and 0.357 V against 0.385 V at slow)
   * - DR13
     - the trimmed row's margin rests on luck: at fast, codes 5-11, half a step (0.86-0.88%) plus the model's error and one count reaches 1%
     - medium
     - analysis (design note 27): with the sample spread of 2.5-3.4% (1 sigma) a 3-sigma fast part lands at code 2-3, where half a step is 0.93%; the 52 fixed units that the +22% range needs leave no code below 13 within 0.9%; centring alone cannot close it; a smaller spread and a tighter model would. Attempt 1 (design note 31): the devices that set the spread found one group at a time (the IREF mirror 1.54%, the charge mirror 1.33%, cmp_vl 0.67%, cmp_vh 0.34%), and both mirrors made series stacks of their unit devices: the spread fell to 0.97-1.10% (with note 30's regulator) but every transient cost more, so it was taken out; the analysis with a 1.1% spread still gives about 0.95% at fast, since the model's error (0.1%) must fall as well
       Attempt 2 (design note 37): a tighter model, C and KDCHG straight lines in the code, exact at both
       characterised codes; the model's error at fast fell from up to 0.092% to 0.032%
     - row trim_budget from each of the 30 trim runs (DR30: half its own model step at the searched code toward the
       target, its model error, one count; benches/trim.py run_budget_pct, tests/test_trim.py): 0.670-0.875% (fast, sample 6), every run within 0.9% (the clean-clone .ci/run of 3df9b51, 2026-12-24; with one C for two codes, in the run of 25227be, 0.677-0.945%, 2 runs over)
     - handled for the row (met in every run); the 3-sigma analysis (note 27) still gives about 1.0% for a part 3 sigma
       fast, at code 2-3, whatever the model; the range and spare-code margins are not changed
   * - DR14
     - the model turns an unknown or unbiased macro into a fast clock (TRIM = x, IREF = 0, VREF = 0: DCHG toggles every 5-12 ns, a search ends done)
     - high
     - model/rowramp_model.sv stops on an unknown trim bit, a bias at or below zero or not finite, or a non-physical slope or trip order, and holds RAMP until an input changes, then resumes (design note 26); since DR31, DCHG is x only for an unknown trim bit and holds its level for a bias stop (design note 34)
     - logic bench cases trim_unknown, iref_zero, vref_zero and, with DCHG wired straight to the logic, direct_iref_zero_search, direct_vref_zero_count, direct_trim_unknown (python3 tb/logic.py: 32 cases, 208 checks, 0 failures)
     - handled
   * - DR15
     - the core breaks the kit's antenna rule: Ant.b on Metal3 to TopMetal2, T0-T4 run about 190 um to small gates (ratios 250-932 against 200)
     - high
     - each trim-bit row's Metal3 track ends beside its last gate and joins the rest over a short Metal5 bridge (layout/ramp_core.tcl); no new device (design note 24)
     - make antenna in .ci/run, the kit's deck on every drawn cell, judged by layout/antenna.py (tests/test_antenna.py); worst ratio now 98 (PH/PHB), 69 on the trim bits
     - handled
   * - DR16
     - the local loops are not shown stable; a code that turns bits on upsets the DAC for 4 us
     - medium
     - not changed: the attempt of design note 28 (PGC on 5 uA with 4.7 pF, dump gates to PGC) took 4-6 periods on
       the extracted core; the second (design note 30: PGC held by a shunt regulator, the dump switches cascoded
       through their own inverters) settled every step within 2 periods at every corner and the IREF step in 2-3
       with no overshoot, but cost every transient 22% more, and was taken out; the trim logic's 9-period skip stays
     - rows code_step_settle (at most 2 periods) and code_step_count_window (0.05%) on benches/step.sp (15 -> 16
       -> 15 and 0 -> 31 -> 0 on the running macro, three corners, extracted core; design note 36): code_step_settle 6-10 whole periods (fast, 0 -> 31) against 2; code_step_count_window -0.0017 to +0.0001% (the clean-clone .ci/run of 3df9b51, 2026-12-24);
       rows loop_step_overshoot (at most 10%), loop_step_settle (at most 2 periods) and loop_step_assist_off (0.1
       V) on benches/loop_step.sp (IREF and VDD stepped 2% and back at code 16, three corners, extracted core; each
       loop node's mean over whole DCHG periods, benches/loop_step.py; design note 40): overshoot at most 2.68%
       (NCAS, slow), settled within 2 periods at every corner (PG and IOUT at typ and fast), the assist's enable at
       most 0.38 mV (`signoff sim signoff/rowramp.toml loop_step`, nominal, 2026-12-24)
     - open: code_step_settle in signoff/pending with its figure (two attempts recorded); the count window and the
       loop rows met (loop_step_settle with no margin: 2 periods at typ and fast)
   * - DR17
     - the VL tap kick is 3-4x what was planned
     - low
     - the ladder's comment corrected (xschem/ladder.sch: 2.5-4.3 mV on VL, 1.1-2.4 mV on VH) and the figure held by a row; the model carries it (DVTAP_L)
     - row vl_tap_kick (ramp bench, codes 2 and 29, 10 samples, three corners, extracted core): at most 5 mV
     - handled
   * - DR18
     - the core cannot be placed (no ring, pins inside a spine bundle, no boundary, LEF or OBS)
     - high
     - the top cell of a later step (architecture, next phase, step 5)
     - none yet
     - not built yet
   * - DR19
     - ND routed across the core beside PB (9.1 fF)
     - medium
     - ND's spine between VSS's and an empty track, 24 um from PB (design note 25)
     - extraction (make extracted): C(ND-PB) 0.17 fF (was 9.10), C(ND) 212 fF (was 197)
     - handled; ND's tracks still run beside NCAS's in the cascode rows (82 fF)
   * - DR20
     - the merged simulation netlist overstates a group's spread (dw, dl drawn once per instance)
     - low
     - the docstring of layout/sim_netlist.py corrected: a merged group keeps one unit's width and length draw
     - reading only (no failing case: pessimistic, never a false pass)
     - handled
   * - DR21
     - CI cannot land on a smaller machine: 19,300-21,084 CPU-s
     - high
     - integration settings, DC sweeps, the count's code before power-up (design note 23)
     - /usr/bin/time on the clean-clone .ci/run; "CI time" below
     - open: 8,809 CPU-s measured on the clean-clone .ci/run of 3df9b51, 2026-12-24 (21 min 36 s on 8 cores), the code-step bench included, but 10,703 CPU-s on the same tree's run of db05016 (a busier host; CI time below; design note 33), and 22,895 and 21,473 CPU-s (52 min 30 s, 50 min 8 s) on the runs of 7c4c243 and a9deaef on a host 1.9 times slower a run, with the headroom and loop-step benches added. Before: 13,570 CPU-s on a clean clone (was about
       19,300-21,084), 3,570 over the 10,000; the d_cosim
       count alone about 5,500 (design note 23). Tried since and not kept (design note 29): transients from a held
       operating point (one characterisation's operating point failed in a clean-clone CI run), trtol 14 (6 of 69
       ramp runs stopped); taken out for their cost: the regulated PGC (22% more time per iteration) and the mirror
       stacks (37% with both; design notes 30, 31). On this machine a run's CPU time grows by up to about half when
       all eight cores are busy (the same typ ramp deck: 45.6 s alone, 58.9 s beside two others and CI), so totals
       from runs on a shared machine compare only roughly
   * - DR22
     - PH and PHB both high while the latch is unarmed
     - low
     - no circuit change: the phases are complementary once the supply is at 90% (before it the latch can hold both
       high for tens of ns: 30-38 ns with note 31's larger mirror gates, the supply near 0.7 V, RAMP at its floor,
       DCHG low); the ramp deck saves PHB and benches/measure.py
       takes the longest time both are above VDD/2 from the supply at 90% on (phase_overlap_ns, tests/test_measure.py)
     - rows phases_complementary (code 16, three corners) and phases_complementary_mismatch (codes 2 and 29, 10
       samples, three corners), at most 1 ns: the drivers' crossover only (0.33 ns at slow, code 16, a `signoff sim`
       of the ramp bench; the CI run's figures in the README). SET and RST forced high together were not run
     - handled for power-up; the enable's restart belongs to the power-down step
   * - DR23
     - the review table lacks severity and lives where the specification does not name it
     - low
     - this table (doc/design_review.rst), severities assigned here for DR1-R4-3; the other documents moved to doc/
     - the before-stop check of the standing documents
     - handled
   * - DR24
     - dither by whole trim codes pushes the spurs out of the frequency plan's window
     - high
     - a later step (spread-spectrum dither)
     - none yet
     - not built yet
   * - DR25
     - an 8 dB figure near 20 kHz modulation cannot be reached
     - medium
     - a later step (spread-spectrum dither)
     - none yet
     - not built yet
   * - DR26
     - power-down as planned draws about 20 uA
     - medium
     - a later step (power-down)
     - none yet
     - not built yet
   * - DR27
     - the trim logic is blind to EN and dither
     - medium
     - a later step (power-down and dither)
     - none yet
     - not built yet
   * - DR28
     - the model-draw check is printed before later resets
     - low
     - the characterisation alters only (no reset) and prints the draws again after its last analysis
     - benches/trim.py fails unless both prints agree (tests/test_trim.py: equal, differing and missing)
     - handled
   * - DR29
     - the flow replaces the platform's routing tracks
     - low
     - kept, with its measured reason in flow/make_tracks.tcl and the README: one run each (2 threads), the platform's tracks 329 s wall and 540 CPU-s, these 158 s and 231 CPU-s, both with 0 violations and positive slack at both corners
     - the routed GDS through the kit's KLayout DRC once (run_drc.py, 151 s): every rule clean but the 9 minimum-density rules (no fill in the block: Activ 19.4% against 35%, Metal1-5 0.6-16.4% against 35%, TopMetal 13% against 25%)
     - handled; fill is open for integration
   * - DR30
     - the trimmed row's bound came from typed-in constants (a 3.4% spread, a 0.104% model error), so it could not move with the circuit or the model
     - high
     - each trim run prints its own bound: half the step of its own model table at the searched code toward the target, its model error, one count (benches/trim.py run_budget_pct; design note 35); the model bench no longer prints one; the 3-sigma analysis stays in note 27 with its inputs' runs named
     - row trim_budget on the 30 trim runs; tests/test_trim.py (a table that meets and one that misses 0.9%, the step on either side, short, negative, falling or flat tables, a bad code, count or error)
     - handled
   * - DR31
     - a stopped model hung the trim logic when wired directly: DCHG x kept the watchdog's fire condition x, busy high for good
     - high
     - the model holds DCHG at its level for a missing or non-physical bias, x only for an unknown trim bit, one $warning a stop; the watchdog fires on busy and 1024 tck alone (design note 34)
     - logic-bench cases direct_iref_zero_search, direct_vref_zero_count, direct_trim_unknown (error 1024-1027 tck after the last edge); planted fault watchdog_blind (the edge term back) caught by logic_bench; the reset test and the flow run again (flow: 0 violations, setup / hold slack 4.91 / 0.183 ns slow, 6.03 / 0.123 ns fast (the clean-clone .ci/run of 3df9b51, 2026-12-24))
     - handled
   * - DR32
     - no transistor run stepped the code on a powered macro, so nothing showed that the logic's 9-period skip covers the upset
     - medium
     - the code-step bench (benches/step.sp, DR16) prints the mean period over DCHG edges 10 to 74 after each step against the settled period (design note 36)
     - row code_step_count_window, at most 0.05%, three corners, both chains: -0.0017 to +0.0001% (the clean-clone .ci/run of 3df9b51, 2026-12-24)
     - handled
   * - DR33
     - CI still 3,580 CPU-s over its 10,000
     - high
     - see DR21: the count at the other decks' trtol, DC sweeps in 32nds of a code, drift's points of a part sharing one characterisation, characterisation transients 5.8 us (design note 33)
     - /usr/bin/time on the clean-clone .ci/run; CI time below
     - open: see DR21 (8,809 and 10,703 CPU-s on the same tree)
   * - DR34
     - doc/crossings.md predates the core's last changes (antenna bridges, ND's move, the integration settings)
     - low
     - not run again: the core did not change in this step; `make crossings` with the next core change
     - none in this step
     - open
   * - DR35
     - the core spends most of its area on tracks (274 x 412 um)
     - low
     - a compact floorplan with the drawing of the leaves (a later step)
     - none yet
     - not built yet
   * - DR36
     - the datasheet's start-up, pre-ramp DCHG and held-code rows lacked their conditions; nothing warned that a transient from the operating point never starts
     - medium
     - conditions named; three Known limits; design notes, Loops and start-up
     - none
     - handled (documents; no test)

CI time (DR10, DR21)
====================

Each column is one `HOME=$(mktemp -d) CI=true /usr/bin/time -v bash .ci/run` on a clean clone, 8 cores, user plus
system time of every process: 71afd51 (2026-12-23; exit 0 in 32 min 22 s, 13,570 CPU-s), 25227be (2026-12-24; the
cuts of design note 33; exit 0 in 19 min 8 s, 7,530 CPU-s), d26a9a0 (with the code-step bench; exit 0 in 22 min
38 s, 9,172 CPU-s), 3df9b51 (the model's C and KDCHG by code; exit 0 in 21 min 36 s, 8,809 CPU-s), db05016
(comments and documents changed only; the same command without CI=true; exit 0 in 26 min 6 s, 10,703 CPU-s) and 7c4c243
(2026-12-24, with the headroom and loop-step benches and the code-step segments scaled by the corner's supply, on
another host: exit 0 in 52 min 30 s, 22,895 CPU-s) and a9deaef (2026-12-24, documents and comments changed only,
the same host, `HOME=$(mktemp -d) /usr/bin/time -v bash .ci/run` without CI=true: exit 0 in 50 min 8 s, 21,473
CPU-s) and e7ec006 (2026-12-25, documents changed only, the same command as a9deaef's on a faster host: exit 0 in
25 min 21 s, 10,878 CPU-s). Times by bench
are the sums over each bench's run folders of the time from a run's first file to its last (one ngspice thread a
run, so at most the run's CPU plus what the shared machine took from it); a drift run's span includes the time it
waits for its corner's shared characterisation, so drift is given as the three shared characterisations plus the 27
held-code runs; the flow runs 2 threads (wall given). Earlier runs (9f314ff: 21,084 CPU-s) are in the git history.

.. list-table::
   :header-rows: 1
   :widths: 28 5 10 10 10 10 10 10 10 10

   * - bench
     - runs
     - 71afd51
     - 25227be
     - d26a9a0
     - 3df9b51
     - db05016
     - 7c4c243
     - a9deaef
     - e7ec006
   * - trim (characterisation; model search; the 64-period count in d_cosim)
     - 30
     - 8,591 s (286 s a run)
     - 4,813 s (160 s)
     - 4,693 s (156 s)
     - 4,520 s (151 s)
     - 5,217 s (174 s)
     - 12,822 s (427 s)
     - 11,244 s (375 s)
     - 5,320 s (177 s)
   * - drift (characterisation, search, the held code, 6.5 us)
     - 27
     - 1,925 s (71 s a run)
     - 97 + 454 s
     - 101 + 463 s
     - 96 + 456 s
     - 124 + 614 s
     - 220 + 1,091 s
     - 209 + 1,163 s
     - 118 + 2,079 s
   * - ramp (3 corners; codes 2, 16, 29; 10 samples at codes 2 and 29)
     - 69
     - 1,512 s
     - 1,292 s
     - 1,239 s
     - 1,188 s
     - 1,437 s
     - 3,876 s
     - 2,862 s
     - 1,620 s
   * - step (code steps, 3 corners x 2 chains, 88-95 us each at slow; 9% and 18% shorter at typ and fast from 7c4c243)
     - 6
     - not built
     - not built
     - 1,765 s
     - 1,632 s
     - 2,193 s
     - 3,470 s
     - 3,364 s
     - 1,831 s
   * - dac (ramp_core: 3 corners x 10 samples and the nominal run)
     - 31
     - 835 s
     - 301 s
     - 294 s
     - 303 s
     - 297 s
     - 720 s
     - 780 s
     - 365 s
   * - model (3 corners)
     - 3
     - 169 s
     - 127 s
     - 104 s
     - 100 s
     - 136 s
     - 216 s
     - 218 s
     - 142 s
   * - cmp_vl_delay, cmp_vh_delay
     - 6
     - 187 s
     - 181 s
     - 167 s
     - 151 s
     - 219 s
     - 294 s
     - 289 s
     - 169 s
   * - logic (Icarus)
     - 1
     - 13 s
     - 11 s
     - 11 s
     - 11 s
     - 14 s
     - 25 s
     - 25 s
     - 18 s
   * - flow (2 threads; wall)
     - 1
     - 149 s
     - 135 s
     - 151 s
     - 138 s
     - 192 s
     - 350 s
     - 317 s
     - 180 s
   * - headroom (Vds - vdss of every rated device, 3 corners x codes 2 and 29)
     - 6
     - not built
     - not built
     - not built
     - not built
     - not built
     - 208 s
     - 262 s
     - 114 s
   * - loop_step (IREF and VDD steps, 3 corners, 18.5 us each)
     - 3
     - not built
     - not built
     - not built
     - not built
     - not built
     - 397 s
     - 363 s
     - 204 s
   * - the whole .ci/run (tests, builds, antenna, DRC, LVS, faults included)
     -
     - 13,570 CPU-s
     - 7,530 CPU-s
     - 9,172 CPU-s
     - 8,809 CPU-s
     - 10,703 CPU-s
     - 22,895 CPU-s
     - 21,473 CPU-s
     - 10,878 CPU-s

What moved it (design note 33): the count deck at the other decks' truncation tolerance (ngspice-45 cut trtol to 1
in any circuit with an XSPICE instance: 224 against 148 CPU-s for one count alone at typ), DC sweeps in 32nds of a
code with the bits moving linearly (no gmin stepping: 6.7 against 42 s at slow), the drift bench's nine points of a
part sharing one characterisation (27 to 3), and characterisation transients of 5.8 us (6.5 before). The code-step
bench then added about 1,650 CPU-s. On a 2-core machine the 8,809 CPU-s are about 75 minutes.

Not within the budget every time: the run of db05016 simulated the same circuits, benches and seeds as that of
3df9b51 (only comments and documents differ) and cost 10,703 CPU-s, 703 over the 10,000. Every bench took 15-35%
more alike, the Icarus-only logic bench too (11 to 14 s), so the difference is the shared host's speed during the
run (the typ ramp deck alone afterwards: 18.7 CPU-s, as fast as any earlier measurement), not the tree. A margin of
12% on a quiet host is therefore not enough, and the cost stands open (DR21) until the code-step bench or the count
costs less (the step bench's segments are sized for the slow corner and run 10-20% long at typ and fast).

The run of 7c4c243 was on a slower host: the typ, code 16 ramp deck of that run alone on the quiet machine afterwards
took 35.4 CPU-s against 18.7 before (1.9 times), and with eight runs at once every run took more again (the ramp
bench 56 s a run, 35 alone). Its circuits and every row's figure are those of 3df9b51; what it adds is the headroom
bench (6 runs) and the loop-step bench (3 runs), and the code-step bench's segments are 9% shorter at typ and 18% at
fast (its figures unchanged). On a 2-core machine of this speed the whole CI would take about three hours: the budget
stands open, and the count (30 runs of about 40 us on transistors with the logic co-simulated, 10,012 s of the
12,822 here) is where it goes.

The run of e7ec006 (documents changed only) was on a faster host: the typ, code 16 ramp deck of that run alone
afterwards took 17.6 CPU-s (18.7 on the host of 3df9b51, 35.4 on that of 7c4c243). Each figure that the README
gives came out the same in it. Its 10,878 CPU-s are 878 over the 10,000 (about 90 minutes on 2 cores), so the budget
stays open. Its bench spans add up to more than the whole because the drift runs waited longer for their shared
characterisations (2,079 s for 27 runs, each about 22 s of its own).
