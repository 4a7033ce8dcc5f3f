# rowramp — production trim procedure

The tester trims each die's ramp frequency to 2.00 MHz with the trim logic (rtl/rowramp_trim.sv) beside the macro,
then stores the code in the SoC's non-volatile memory. In the product the logic passes the stored code to
TRIM4..0 with no clock. This page is the procedure; the figures it quotes come from the logic and the
specification, and the last section says which runs showed them.

## Conditions

| item | value | why |
|---|---|---|
| supply VDD | 1.20 V | the search point of the specification (27 °C, 1.20 V) |
| temperature | 27 °C | the same |
| VREF, IREF | 0.80 V, 10 µA, as in the product | the ramp's levels and currents follow them |
| tck | 100 MHz, 50% duty | the count's time base: an error of x ppm in tck is x ppm in the count |
| test_mode | high for the whole procedure | low hands TRIM4..0 to nvm_code and abandons a search |

## Steps

1. **Power up** the macro (VDD, VREF, IREF) with test_mode high and tck running. Wait at least 10 µs: the bias
   settles to 0.05% in about 3.3 µs (design note 2), and the first DCHG edge comes within 2 µs.
2. **Reset**: rst_n low for at least 2 tck cycles, then high. The search register returns to 16 (the untrimmed code),
   count to 0, busy, done and error to 0. start must be low at release (a start held high through reset is not a
   rising edge).
3. **Start**: take start from low to high (one tck cycle is enough). busy rises. A start or measure edge while busy
   is ignored.
4. **Wait for done or error.** A search makes 5 or 6 counts; each applies a code, skips 9 periods after the first
   DCHG edge (the DAC settles after a code step, design note 16) and counts tck over the next 64 periods: 74
   periods, about 37 µs at 2 MHz. A search takes 180–230 µs (178–228 µs in the trim bench's model searches, CI
   run on 9f314ff; the model is unchanged for good inputs since). Give up
   after 1 ms and treat it as an error.
5. **Read code[4:0] and count[14:0].** count is the kept code's count of tck over 64 periods.
6. **Check the count** against the window below; a count outside it is a reject.
7. **Write code** to the non-volatile memory.
8. **Check the stored code** (recommended): with test_mode low, code[4:0] must equal nvm_code at once (no tck
   needed). Then, with test_mode high, set code_in to the stored code and take measure from low to high: after done,
   count must again lie inside the window. This is the same count the trim bench makes on transistors (measure
   mode at the searched code).
9. Take test_mode low. The product runs with tck stopped.

## The count target and its tolerance

- Target: 64 periods at 2.00 MHz are 32 µs, which is **3200** tck cycles at 100 MHz. A die at frequency f counts
  N = 64 × 100 MHz / f, so f = 6400 MHz / N and the error is 3200 / N − 1.
- Window: the specification's ±1.0% (trimmed_freq) gives f in 1.98–2.02 MHz, that is N from
  6400/2.02 = 3168.3 to 6400/1.98 = 3232.3: accept **3169 ≤ count ≤ 3232**.
- What a good die shows: the search keeps the code nearer 2.00 MHz of the two either side, so it lands within half
  a step of the target. The step is 1/68 of the current at code 16 (1.47%; the DAC step row holds it at or below
  1.6%), so the count lands within about ±0.8% of 3200 (3175–3226); the model's error adds at most a few counts
  (model_agreement, and note 18).
- Resolution: one count is 0.031% of the frequency; the count is taken over the ramp's own periods, so the
  frequency error itself needs no other instrument.

## What an error means

- error rises when no DCHG edge arrives within 1024 tck (10.24 µs) while busy: the ramp is not running. The code
  then stays at 16 (in a search) or at code_in (in measure), and done stays low.
- Causes: no supply, VREF or IREF at the macro; an open or short in the macro; tck far too fast (the watchdog
  counts tck). The watchdog does not fire at power-up: the first discharge ends 1.44–1.66 µs after the supply (start_up, CI run on
  71afd51, extracted core), and
  a die whose frequency is inside its trim range has periods of 0.4–0.7 µs.
- What to do: check the supplies, references and tck, then reset and start again once. A second error is a
  reject; do not write the code.

## A count at the end of the range

- code = 0 with a count below 3169: the die is too fast even at the lowest code (outside the trim range).
- code = 31 with a count above 3232: the die is too slow even at the highest code.
- Both are rejects: the specification keeps two codes spare at each end (range_low_end, range_high_end), so a good
  die never trims to 0, 1, 30 or 31.

## Where these figures come from

- The window and the target are arithmetic on the specification's rows.
- The search time, the counts per search and the behaviour at reset, start while busy, a stopped ramp,
  power-up, test_mode and nvm_code: the logic bench (tb/rowramp_logic_tb.sv around the model, row logic_bench)
  and the reset test (row logic_reset), in the signoff run named in the README.
- The landing of the search and its count on transistors: the trim bench (benches/trim.py trim, rows trimmed_freq
  and model_agreement) at three corners and ten mismatch samples each.
