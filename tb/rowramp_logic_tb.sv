// Self-checking bench of rowramp_trim around the real-number model of the macro (model/rowramp_model.sv).
//
// The trim code drives the model's TRIM; the model's DCHG comes back as dchg (through a gate that can hold it low).
// Every check prints one line, "PASS case: ..." or "FAIL case: ...", saying what it expects and what it got; each
// case first prints "CASE name". At the end: "failed case: NAME" for each case with a miss, "failures = N" and the
// end marker. The reference figures come from the model alone: its DCHG edges are time-stamped here, and a code's
// period is measured with the code applied through the product path (test_mode low, nvm_code), not the search.
// A synthetic DCHG with exact periods stands in for the model where a case needs exact counts (the tie rule).
// The model stops on bad inputs: DCHG x for an unknown TRIM, held at its level for a missing bias (trim_unknown,
// iref_zero, vref_zero; the logic sees the last known level there); the direct_* cases wire DCHG to the logic
// with no filter, as an SoC simulation does.
// Run with tb/logic.py (it compiles, runs and reads this log); the parameter file is +rowramp_params=PATH.
`timescale 1ns/1fs

module rowramp_logic_tb;

  localparam real    TCK_NS    = 10.0;
  localparam real    F_TARGET  = 2.00e6;
  localparam real    IREF_NOM  = 10.0e-6;
  localparam integer TARGET    = 3200;       // 64 periods at 2.00 MHz, in tck cycles
  localparam integer WD_TCK    = 1024;
  localparam real    SEARCH_TMO_NS = 400.0e3; // six counts of 74 periods near 2 MHz take about 230 us
  localparam integer EDGE_MAX  = 32768;

  // ---------------------------------------------------------------- the macro's pins and the logic
  real  VDD, VSS, VREF, IREF, RAMP;
  logic DCHG;
  logic tck, tck_en, rst_n, test_mode, start, measure, dchg_hold;
  logic [4:0] nvm_code, code_in;
  wire  [4:0]  code;
  wire  [14:0] count;
  wire  busy, done, error;
  logic dchg_syn, use_syn, use_direct;
  // DCHG's last known level: an unknown (the model stopped) keeps the level before it
  logic dchg_lvl = 1'b0;
  integer n_dchg_ev = 0;
  always @(DCHG) begin
    n_dchg_ev = n_dchg_ev + 1;
    if (DCHG === 1'b0 || DCHG === 1'b1) dchg_lvl = DCHG;
  end
  // a ramp whose DCHG is held: no edges reach the logic; use_syn swaps the model for the synthetic DCHG below
  wire  dchg = dchg_hold ? 1'b0 : (use_syn ? dchg_syn : (use_direct ? DCHG : dchg_lvl));

  rowramp_model model (.VDD(VDD), .VSS(VSS), .VREF(VREF), .IREF(IREF), .TRIM(code), .RAMP(RAMP), .DCHG(DCHG));

  rowramp_trim dut (.tck(tck), .rst_n(rst_n), .test_mode(test_mode), .nvm_code(nvm_code), .start(start),
                    .measure(measure), .code_in(code_in), .dchg(dchg), .code(code), .count(count), .busy(busy),
                    .done(done), .error(error));

  // tester clock, 100 MHz; tck_en low stops it (it stays where it is)
  initial begin
    tck = 1'b0;
    forever begin
      #(TCK_NS / 2.0);
      if (tck_en) tck = ~tck;
    end
  end

  // Synthetic DCHG for exact counts (the nearer-of-two rule and its tie): the period at code c is
  // syn_count(c) x 10 ns / 64, so 64 periods are exactly syn_count(c) tck; its edges sit 0.3 ns after a tck edge
  // plus multiples of 10/64 ns, never on one. Code syn_r counts 3210 (10 over 3200), code syn_r + 1 syn_upper.
  integer syn_r, syn_upper;
  function automatic integer syn_count(input logic [4:0] c);
    syn_count = (c <= syn_r) ? 3210 + (syn_r - c) * 40 : syn_upper - (c - syn_r - 1) * 40;
  endfunction
  initial begin
    dchg_syn = 1'b0;
    forever begin
      wait (use_syn === 1'b1);
      @(posedge tck);
      #0.3;
      while (use_syn === 1'b1) begin
        dchg_syn = 1'b1;
        #50;
        dchg_syn = 1'b0;
        #(syn_count(code) * TCK_NS / 64.0 - 50.0);
      end
    end
  end

  // time stamps of the model's rising DCHG edges, and a few event counters
  real    edge_t [0:EDGE_MAX-1];
  integer n_edges = 0, n_tck = 0, n_error_rise = 0, n_busy_fall = 0;
  always @(posedge dchg_lvl) if (dchg_lvl === 1'b1) begin
    if (n_edges < EDGE_MAX) edge_t[n_edges] = $realtime;
    n_edges = n_edges + 1;
  end
  always @(posedge tck) n_tck = n_tck + 1;
  always @(posedge error) if (error === 1'b1) n_error_rise = n_error_rise + 1;
  always @(negedge busy) if (busy === 1'b0) n_busy_fall = n_busy_fall + 1;

  // the codes an operation applies (one a count): sampled between tck edges while busy
  integer n_trials = 0;
  string  trials = "";
  logic   was_busy = 1'b0;
  logic [4:0] last_code;
  always @(negedge tck) begin
    if (busy === 1'b1 && (was_busy !== 1'b1 || code !== last_code)) begin
      if (was_busy !== 1'b1) begin n_trials = 0; trials = ""; end
      n_trials = n_trials + 1;
      trials = {trials, $sformatf(" %0d", code)};
      last_code = code;
    end
    was_busy = busy;
  end

  function automatic real last_edge();
    last_edge = (n_edges > 0 && n_edges <= EDGE_MAX) ? edge_t[n_edges - 1] : -1.0;
  endfunction

  // ---------------------------------------------------------------- checks and their record
  integer failures = 0;
  string  case_name = "none";
  string  failed_cases[$];

  task automatic begin_case(input string name);
    case_name = name;
    $display("CASE %s", name);
  endtask

  task automatic check(input bit ok, input string what);
    if (ok) $display("PASS %s: %s", case_name, what);
    else begin
      $display("FAIL %s: %s", case_name, what);
      failures = failures + 1;
      if (failed_cases.size() == 0 || failed_cases[failed_cases.size() - 1] != case_name)
        failed_cases.push_back(case_name);
    end
  endtask

  // ---------------------------------------------------------------- waits, each with a time-out
  task automatic wait_edges(input integer k, input real tmo_ns, output bit ok);
    integer target;
    target = n_edges + k;
    ok = 1'b0;
    fork
      begin wait (n_edges >= target); ok = 1'b1; end
      begin #(tmo_ns); end
    join_any
    disable fork;
  endtask

  // busy low again (done, error or abandoned), or the time-out
  task automatic wait_idle(input real tmo_ns, output bit ok);
    ok = 1'b0;
    fork
      begin wait (busy === 1'b0); ok = 1'b1; end
      begin #(tmo_ns); end
    join_any
    disable fork;
  endtask

  task automatic wait_error(input real tmo_ns, output bit ok);
    ok = 1'b0;
    fork
      begin wait (error === 1'b1); ok = 1'b1; end
      begin #(tmo_ns); end
    join_any
    disable fork;
  endtask

  // ---------------------------------------------------------------- the model's own periods
  // The code goes to TRIM through the product path (test_mode low); 4 edges to settle, then nper periods.
  // The logic must be idle (test_mode low abandons an operation).
  task automatic model_period(input integer c, input integer nper, output real period_ns, output bit ok);
    real t0;
    bit  ok1, ok2;
    nvm_code  = c[4:0];
    test_mode = 1'b0;
    wait_edges(4, 5.0 * 12.0e3, ok1);
    t0 = last_edge();
    wait_edges(nper, (nper + 1) * 12.0e3, ok2);
    ok = ok1 & ok2;
    period_ns = ok ? (last_edge() - t0) / nper : 0.0;
  endtask

  // IREF that puts the model's frequency at code c on f_hz (frequency proportional to IREF; three steps take
  // up what does not scale), and the settled period there, over 64 periods as the logic counts them
  task automatic calibrate(input integer c, input real f_hz, output real period_ns, output bit ok);
    real p;
    bit  okp;
    ok = 1'b1;
    IREF = IREF_NOM * (f_hz / 2.05e6) * 68.0 / (52.0 + c);   // the (52 + code) law as the first guess
    repeat (3) begin
      model_period(c, 16, p, okp);
      ok = ok & okp;
      if (okp) IREF = IREF * f_hz * p * 1.0e-9;
    end
    model_period(c, 64, period_ns, okp);
    ok = ok & okp;
    check(ok && period_ns > 0.0 && (1.0e9 / period_ns - f_hz) / f_hz < 1.0e-3
              && (1.0e9 / period_ns - f_hz) / f_hz > -1.0e-3,
          $sformatf("model calibrated: code %0d at %.4f MHz with IREF %.4f uA (wanted %.4f MHz within 0.1%%)",
                    c, ok && period_ns > 0.0 ? 1.0e3 / period_ns : 0.0, IREF * 1.0e6, f_hz * 1.0e-6));
  endtask

  // ---------------------------------------------------------------- operations
  real t_op_start, t_op_end;
  bit  op_started, op_ended;

  // a rising edge on start (search) or measure, test_mode high; then wait until busy falls
  task automatic run_op(input bit is_search, input real tmo_ns);
    @(negedge tck);
    test_mode = 1'b1;
    if (is_search) start = 1'b1; else measure = 1'b1;
    @(posedge tck);
    t_op_start = $realtime;
    @(negedge tck);
    op_started = (busy === 1'b1);
    start = 1'b0;
    measure = 1'b0;
    wait_idle(tmo_ns, op_ended);
    t_op_end = $realtime;
    @(negedge tck);
  endtask

  // The model's 64 periods that the logic counted in an operation from t_apply (code applied) to t_end (busy low):
  // they end at the last edge before t_end; skipped_edges says how many edges came after t_apply up to the first
  // of them (10: the partial period and nine whole ones skipped).
  integer skipped_edges;
  function automatic real model_count_between(input real t_apply, input real t_end);
    integer k, j;
    k = -1;
    for (j = 0; j < n_edges && j < EDGE_MAX; j = j + 1) if (edge_t[j] < t_end) k = j;
    skipped_edges = 0;
    if (k < 64) model_count_between = -1.0;
    else begin
      for (j = 0; j <= k - 64; j = j + 1) if (edge_t[j] > t_apply) skipped_edges = skipped_edges + 1;
      model_count_between = (edge_t[k] - edge_t[k - 64]) / TCK_NS;
    end
  endfunction

  function automatic real abs_r(input real x);
    abs_r = (x < 0.0) ? -x : x;
  endfunction

  // the search's outcome: done, no error, the expected code, the count of that code (+-1 tck on the model)
  task automatic check_search(input integer want_code, input real want_count, input real tol = 1.0,
                              input integer want_trials = 0);
    check(op_started, "busy rises after the start edge");
    if (want_trials > 0)
      check(n_trials == want_trials, $sformatf("%0d counts (codes applied:%s); got %0d", want_trials, trials,
                                               n_trials));
    else $display("  codes applied:%s", trials);
    check(op_ended, $sformatf("search ends within %.0f us (took %.1f us)", SEARCH_TMO_NS * 1.0e-3,
                              (t_op_end - t_op_start) * 1.0e-3));
    check(done === 1'b1 && error === 1'b0 && busy === 1'b0,
          $sformatf("done 1, error 0, busy 0 at the end; got done %b error %b busy %b", done, error, busy));
    check(code === want_code[4:0], $sformatf("search lands on code %0d; got %0d", want_code, code));
    check(!$isunknown(count) && abs_r(count - want_count) <= tol,
          $sformatf("count of the kept code %.2f +-%.0f; got %0d", want_count, tol, count));
  endtask

  // the model stopped on a bad input: RAMP unmoved and DCHG with no change for dur_ns, x for an unknown code
  // (want_x), else at a known level
  task automatic check_held(input real dur_ns, input string what, input bit want_x);
    real    r0;
    integer ev0, e0;
    logic   d0;
    string  lvl;
    if (want_x) lvl = "x"; else lvl = "at a known level";
    #1;
    r0 = RAMP; ev0 = n_dchg_ev; e0 = n_edges; d0 = DCHG;
    #(dur_ns);
    check((want_x ? d0 === 1'bx : !$isunknown(d0)) && DCHG === d0 && n_dchg_ev == ev0 && n_edges == e0 && RAMP == r0,
          $sformatf("%s: DCHG %s with no change for %.0f us, RAMP held at %.4f V; got DCHG %b then %b, %0d changes, RAMP %.4f V",
                    what, lvl, dur_ns * 1.0e-3, r0, d0, DCHG, n_dchg_ev - ev0, RAMP));
  endtask

  // an operation started on a stopped model: the watchdog ends it with error 1024 to 1030 TCK after busy rose,
  // not with done; a search puts the code back to 16, a count keeps code_in
  task automatic check_stopped_op(input bit is_search, input string what, input bit want_x);
    integer e0;
    string  op;
    if (is_search) op = "search"; else op = "count";
    fork
      run_op(is_search, 100.0e3);
      begin
        #100;                                     // the operation has applied its code
        e0 = n_edges;
        check_held(5.0e3, $sformatf("%s, during the %s", what, op), want_x);
      end
    join
    check(op_started && op_ended && error === 1'b1 && done === 1'b0 && busy === 1'b0 && n_edges == e0,
          $sformatf("%s: the %s ends with error, not done; got error %b done %b busy %b, %0d edges", what, op,
                    error, done, busy, n_edges - e0));
    check(t_op_end - t_op_start >= WD_TCK * TCK_NS && t_op_end - t_op_start <= (WD_TCK + 6) * TCK_NS,
          $sformatf("%s: error 1024 to 1030 TCK after the start; got %.1f", what, (t_op_end - t_op_start) / TCK_NS));
    if (is_search) check(code === 5'd16, $sformatf("%s: code back to 16; got %0d", what, code));
    else           check(code === code_in, $sformatf("%s: code stays at code_in %b; got %b", what, code_in, code));
  endtask

  // ---------------------------------------------------------------- the cases
  real period, p_lo, p_hi, p_k, t_last, t_err, want, d_k, d_o;
  real iref_code [0:31];
  real ref_count, ref_time;
  integer ref_code, k, c, n0, nb;
  bit  ok, ok2;
  integer codes [0:6];
  integer nvm_vals [0:7];

  // DCHG straight from the model (use_direct) while an operation runs: which = 0 sets IREF to 0 and 1 VREF to 0,
  // 20 us into it; 2 runs it with the code already unknown (code_in x). The operation must end with error, not
  // done, 1024 to 1030 TCK after the model's last edge before the stop (after the start for 2); the input is
  // restored after it.
  task automatic direct_stop(input bit is_search, input integer which);
    real    t_bad, t_ref, iref0, vref0;
    string  op, why;
    integer e_bad;
    if (is_search) op = "search"; else op = "count";
    if (which == 0) why = "IREF 0"; else if (which == 1) why = "VREF 0"; else why = "code unknown";
    iref0 = iref_code[16]; vref0 = 0.80;
    IREF = iref0; VREF = vref0;
    use_direct = 1'b1;
    fork
      run_op(is_search, 200.0e3);
      if (which != 2) begin
        #(20.0e3);
        e_bad = n_edges;
        t_bad = $realtime;
        if (which == 0) IREF = 0.0; else VREF = 0.0;
      end
    join
    t_ref = which == 2 ? t_op_start : (e_bad > 0 ? edge_t[e_bad - 1] : t_bad);
    check(op_started && op_ended && error === 1'b1 && done === 1'b0 && busy === 1'b0,
          $sformatf("%s during a %s, DCHG direct: it ends with error, not done; got error %b done %b busy %b",
                    why, op, error, done, busy));
    check(t_op_end - t_ref >= WD_TCK * TCK_NS && t_op_end - t_ref <= (WD_TCK + 6) * TCK_NS,
          $sformatf("%s: error 1024 to 1030 TCK after the last edge; got %.1f", why, (t_op_end - t_ref) / TCK_NS));
    IREF = iref0; VREF = vref0;
    use_direct = 1'b0;
  endtask

  initial begin : main
    // ---- power-up: the supply steps from 0 at time 0, the logic is released at once and the search starts
    VDD = 0.0; VSS = 0.0; VREF = 0.80;
    IREF = IREF_NOM * (2.00 / 2.05) * 68.0 / 60.0;    // 2.00 MHz near code 8 by the (52 + code) law
    tck_en = 1'b1; rst_n = 1'b1; test_mode = 1'b1; start = 1'b0; measure = 1'b0; dchg_hold = 1'b0;
    use_syn = 1'b0; use_direct = 1'b0; syn_r = 10; syn_upper = 3190;
    nvm_code = 5'd0; code_in = 5'd0;
    #0.5 rst_n = 1'b0;
    #0.5 VDD = 1.20;
    begin_case("reset_values");
    #1;
    check(code === 5'd16 && count === 15'd0 && busy === 1'b0 && done === 1'b0 && error === 1'b0,
          $sformatf("in reset: code 16, count 0, busy done error 0; got %0d %0d %b %b %b",
                    code, count, busy, done, error));
    #20 rst_n = 1'b1;
    begin_case("powerup");
    n0 = n_error_rise;
    run_op(1'b1, SEARCH_TMO_NS);
    check(n_edges > 0 && edge_t[0] > t_op_start,
          $sformatf("first DCHG edge %.0f TCK after the supply, after the search started", edge_t[0] / TCK_NS));
    check(n_error_rise == n0 && error === 1'b0, "no error through power-up (watchdog silent)");
    k = code;
    ref_count = count;
    check(op_ended && done === 1'b1 && busy === 1'b0, $sformatf("done after power-up; got done %b busy %b",
                                                               done, busy));
    // the oracle: the model's settled counts at the kept code and its neighbours; the kept code is the nearer
    // to 3200, within 2 tck (each count the logic compares lies within 1 tck of the model's)
    model_period(k, 64, p_k, ok);
    d_k = abs_r(64.0 * p_k / TCK_NS - TARGET);
    check(ok && abs_r(ref_count - 64.0 * p_k / TCK_NS) <= 1.0,
          $sformatf("count of the kept code %0d: model %.2f +-1; got %.0f", k, 64.0 * p_k / TCK_NS, ref_count));
    if (k > 0) begin
      model_period(k - 1, 64, p_lo, ok);
      d_o = abs_r(64.0 * p_lo / TCK_NS - TARGET);
      check(ok && d_k <= d_o + 2.0,
            $sformatf("code %0d (off by %.1f) no farther from 3200 than %0d (off by %.1f), +-2", k, d_k, k - 1, d_o));
    end
    if (k < 31) begin
      model_period(k + 1, 64, p_hi, ok);
      d_o = abs_r(64.0 * p_hi / TCK_NS - TARGET);
      check(ok && d_k <= d_o + 2.0,
            $sformatf("code %0d (off by %.1f) no farther from 3200 than %0d (off by %.1f), +-2", k, d_k, k + 1, d_o));
    end
    test_mode = 1'b1;

    // ---- a first edge later than the macro's power-up (1.2 to 1.7 us): DCHG held for 7 us after a measure starts
    begin_case("first_edge_late");
    code_in = 5'd16;
    fork
      run_op(1'b0, 100.0e3);
      begin
        @(negedge tck) dchg_hold = 1'b1;
        #7.0e3 dchg_hold = 1'b0;
      end
    join
    check(op_started && op_ended && done === 1'b1 && error === 1'b0,
          $sformatf("no error with the first edge 700 to 760 TCK after the start; got done %b error %b", done, error));
    model_period(16, 64, period, ok);
    check(ok && abs_r(count - 64.0 * period / TCK_NS) <= 1.0,
          $sformatf("count at 16: model %.2f +-1; got %0d", 64.0 * period / TCK_NS, count));
    test_mode = 1'b1;

    // ---- the product path: nvm_code to code with the clock stopped and test_mode low, no clock edge
    begin_case("nvm_clock_stopped");
    @(negedge tck);
    tck_en = 1'b0;
    #20;
    nb = n_tck;
    nvm_vals[0] = 0; nvm_vals[1] = 31; nvm_vals[2] = 21; nvm_vals[3] = 10;
    nvm_vals[4] = 16; nvm_vals[5] = 5; nvm_vals[6] = 1; nvm_vals[7] = 30;
    test_mode = 1'b0;
    for (int i = 0; i < 8; i++) begin
      nvm_code = nvm_vals[i][4:0];
      #3;
      check(code === nvm_vals[i][4:0], $sformatf("test_mode low: code follows nvm_code %0d; got %0d",
                                                nvm_vals[i], code));
    end
    rst_n = 1'b0;
    nvm_code = 5'd19;
    #3;
    check(code === 5'd19, $sformatf("in reset too: code follows nvm_code 19; got %0d", code));
    rst_n = 1'b1;
    test_mode = 1'b1;
    #3;
    check(code === 5'd16, $sformatf("test_mode high: code shows the register (16 after reset); got %0d", code));
    test_mode = 1'b0;
    nvm_code = 5'd12;
    #3;
    check(code === 5'd12, $sformatf("test_mode low again: nvm_code 12; got %0d", code));
    check(n_tck == nb, $sformatf("no tck edge during the case; got %0d", n_tck - nb));
    tck_en = 1'b1;
    test_mode = 1'b1;
    repeat (3) @(posedge tck);

    // ---- measure mode: one count at code_in, against 64 of the model's periods (IREF 10 uA)
    begin_case("measure");
    IREF = IREF_NOM;
    model_period(16, 8, period, ok);   // the ramp running at the nominal current
    test_mode = 1'b1;
    codes[0] = 7; codes[1] = 24;
    for (int i = 0; i < 2; i++) begin
      code_in = codes[i][4:0];
      fork
        run_op(1'b0, 100.0e3);
        begin
          #20.0e3;
          check(code === codes[i][4:0] && busy === 1'b1,
                $sformatf("during the count: code %0d, busy 1; got %0d, %b", codes[i], code, busy));
        end
      join
      want = model_count_between(t_op_start, t_op_end);
      check(skipped_edges == 10, $sformatf("counting starts at the 10th edge after the code is applied; got edge %0d",
                                          skipped_edges));
      check(op_started && op_ended && done === 1'b1 && error === 1'b0,
            $sformatf("measure at %0d: done 1, error 0; got done %b error %b", codes[i], done, error));
      check(code === codes[i][4:0], $sformatf("code stays at code_in %0d; got %0d", codes[i], code));
      check(want > 0.0 && abs_r(count - want) <= 1.0,
            $sformatf("count at %0d: 64 model periods %.2f tck +-1; got %0d", codes[i], want, count));
    end

    // ---- searches that must land on a code: 2.00 MHz put on that code
    codes[0] = 0; codes[1] = 1; codes[2] = 2; codes[3] = 16; codes[4] = 29; codes[5] = 30; codes[6] = 31;
    for (int i = 0; i < 7; i++) begin
      c = codes[i];
      begin_case($sformatf("search_code_%0d", c));
      calibrate(c, F_TARGET, period, ok);
      iref_code[c] = IREF;
      // the neighbours' counts, printed for the margin of the case
      if (c > 0) model_period(c - 1, 16, p_lo, ok2);
      if (c < 31) model_period(c + 1, 16, p_hi, ok2);
      $display("  code %0d: counts %.1f (code %0d) %.1f (code %0d) %.1f (code %0d)", c,
               c > 0 ? 64.0 * p_lo / TCK_NS : 0.0, c - 1, 64.0 * period / TCK_NS, c,
               c < 31 ? 64.0 * p_hi / TCK_NS : 0.0, c + 1);
      run_op(1'b1, SEARCH_TMO_NS);
      check_search(c, 64.0 * period / TCK_NS);
      if (c == 2) begin
        ref_code = code; ref_count = count; ref_time = t_op_end - t_op_start;
      end
    end

    // ---- targets outside the range: the search ends at an end of it, with the distance in the count
    begin_case("out_of_range_fast");
    calibrate(0, 2.10e6, period, ok);             // too fast even at code 0
    run_op(1'b1, SEARCH_TMO_NS);
    check_search(0, 64.0 * period / TCK_NS);
    check(count < TARGET, $sformatf("count below 3200 (frequency above 2.00 MHz): %0d, %0d short",
                                     count, TARGET - count));
    begin_case("out_of_range_slow");
    calibrate(31, 1.90e6, period, ok);            // too slow even at code 31
    run_op(1'b1, SEARCH_TMO_NS);
    check_search(31, 64.0 * period / TCK_NS, 1.0, 5);   // 16 24 28 30 31 and no code past 31 (no wrap to 0)
    check(count > TARGET, $sformatf("count above 3200 (frequency below 2.00 MHz): %0d, %0d over",
                                     count, count - TARGET));

    // ---- reset in the middle of a search, then a new search
    begin_case("reset_mid_search");
    IREF = iref_code[29];
    model_period(29, 64, period, ok);
    @(negedge tck);
    test_mode = 1'b1;
    start = 1'b1;
    @(negedge tck);
    start = 1'b0;
    #80.0e3;                                      // inside the third trial
    @(posedge tck);
    #3.3;
    check(code !== 5'd16 && busy === 1'b1, $sformatf("a trial away from 16 runs: code %0d, busy %b", code, busy));
    rst_n = 1'b0;
    #1;
    check(code === 5'd16 && busy === 1'b0 && done === 1'b0 && error === 1'b0 && count === 15'd0,
          $sformatf("at once in reset: code 16, busy done error 0, count 0; got %0d %b %b %b %0d",
                    code, busy, done, error, count));
    start = 1'b1;                                 // held high through the release: not a rising edge
    repeat (4) @(posedge tck);
    @(negedge tck);
    rst_n = 1'b1;
    repeat (20) @(posedge tck);
    #1;
    check(code === 5'd16 && busy === 1'b0 && done === 1'b0,
          $sformatf("after release, start held high: idle at 16; got code %0d busy %b done %b", code, busy, done));
    start = 1'b0;
    repeat (2) @(posedge tck);                    // start seen low before its next rising edge
    run_op(1'b1, SEARCH_TMO_NS);
    check_search(29, 64.0 * period / TCK_NS);

    // ---- start (and measure) while busy: ignored, the search ends as the one of search_code_2
    begin_case("start_while_busy");
    IREF = iref_code[2];
    model_period(2, 8, period, ok);
    nb = n_busy_fall;
    fork
      run_op(1'b1, SEARCH_TMO_NS);
      begin
        // well inside the search (five counts of 74 periods take at least 170 us)
        #30.0e3;  @(negedge tck) start = 1'b1;   repeat (3) @(negedge tck); start = 1'b0;
        #30.0e3;  @(negedge tck) start = 1'b1;   @(negedge tck); start = 1'b0;
        #30.0e3;  @(negedge tck) measure = 1'b1; repeat (2) @(negedge tck); measure = 1'b0;
        #30.0e3;  @(negedge tck) start = 1'b1;   // and held high past the end: not a new rising edge
      end
    join
    repeat (100) @(negedge tck);
    check(busy === 1'b0 && done === 1'b1, $sformatf("start held high past the end: no new search; got busy %b done %b",
                                                    busy, done));
    start = 1'b0;
    check(op_started && op_ended && done === 1'b1 && error === 1'b0,
          $sformatf("done 1, error 0; got done %b error %b", done, error));
    check(n_busy_fall == nb + 1, $sformatf("busy fell once (not restarted); got %0d", n_busy_fall - nb));
    check(code === ref_code[4:0], $sformatf("same code as without the extra starts, %0d; got %0d", ref_code, code));
    check(abs_r(count - ref_count) <= 1.0, $sformatf("same count, %.0f +-1; got %0d", ref_count, count));
    check(abs_r((t_op_end - t_op_start) - ref_time) < 5.0e3,
          $sformatf("same duration, %.1f us +-5; got %.1f us", ref_time * 1.0e-3, (t_op_end - t_op_start) * 1.0e-3));

    // ---- a ramp that stops (DCHG held) in a search: error within 1024 TCK, the code back to 16
    begin_case("ramp_stops_search");
    IREF = iref_code[29];
    model_period(29, 8, period, ok);
    @(negedge tck);
    test_mode = 1'b1;
    start = 1'b1;
    @(negedge tck);
    start = 1'b0;
    #70.0e3;
    wait_edges(1, 12.0e3, ok);
    #100;                                         // DCHG low again: holding it makes no edge
    check(code !== 5'd16 && busy === 1'b1, $sformatf("a trial away from 16 runs: code %0d, busy %b", code, busy));
    dchg_hold = 1'b1;
    t_last = last_edge();
    wait_error((WD_TCK + 100) * TCK_NS, ok);
    t_err = $realtime;
    check(ok, "error rises");
    check(ok && t_err - t_last >= WD_TCK * TCK_NS && t_err - t_last <= (WD_TCK + 6) * TCK_NS,
          $sformatf("error 1024 to 1030 TCK after the last edge; got %.1f", (t_err - t_last) / TCK_NS));
    #1;
    check(busy === 1'b0 && done === 1'b0 && code === 5'd16,
          $sformatf("busy 0, done 0, code 16; got %b %b %0d", busy, done, code));
    dchg_hold = 1'b0;
    #20.0e3;
    check(error === 1'b1 && busy === 1'b0, $sformatf("error stays with the ramp back; got error %b busy %b",
                                                    error, busy));
    run_op(1'b1, SEARCH_TMO_NS);
    check_search(29, 64.0 * period / TCK_NS);     // the next start clears error and works

    // ---- a ramp that stops (VDD to 0) in measure mode: error, the code stays at code_in
    begin_case("ramp_stops_measure");
    IREF = IREF_NOM;
    code_in = 5'd21;
    @(negedge tck);
    measure = 1'b1;
    @(negedge tck);
    measure = 1'b0;
    #10.0e3;
    wait_edges(1, 12.0e3, ok);
    #100;
    check(code === 5'd21 && busy === 1'b1, $sformatf("counting at 21: code %0d, busy %b", code, busy));
    VDD = 0.0;
    wait_error((WD_TCK + 300) * TCK_NS, ok);
    t_err = $realtime;
    t_last = last_edge();
    check(ok, "error rises");
    check(ok && t_err - t_last >= WD_TCK * TCK_NS && t_err - t_last <= (WD_TCK + 6) * TCK_NS,
          $sformatf("error 1024 to 1030 TCK after the last edge; got %.1f", (t_err - t_last) / TCK_NS));
    #1;
    check(busy === 1'b0 && done === 1'b0 && code === 5'd21,
          $sformatf("busy 0, done 0, code stays 21; got %b %b %0d", busy, done, code));
    VDD = 1.20;
    wait_edges(4, 20.0e3, ok);
    check(ok, "the ramp comes back with the supply");

    // ---- test_mode falling in a search: code follows nvm_code at once, the search is abandoned
    begin_case("test_mode_switch");
    IREF = iref_code[16];
    model_period(16, 64, period, ok);
    nvm_code = 5'd7;
    @(negedge tck);
    test_mode = 1'b1;
    start = 1'b1;
    @(negedge tck);
    start = 1'b0;
    #50.0e3;
    @(posedge tck);
    #2;
    n0 = n_tck;
    test_mode = 1'b0;
    #1;
    check(n_tck == n0 && code === 5'd7, $sformatf("at once, before a tck edge: code nvm_code 7; got %0d", code));
    @(posedge tck);
    #1;
    check(busy === 1'b0 && done === 1'b0 && error === 1'b0,
          $sformatf("next tck: busy 0, done 0, error 0; got %b %b %b", busy, done, error));
    nvm_code = 5'd12;
    #15.0e3;                                      // past the watchdog's 1024 TCK
    check(busy === 1'b0 && done === 1'b0 && error === 1'b0 && code === 5'd12,
          $sformatf("15 us on: idle, no error, code nvm_code 12; got %b %b %b %0d", busy, done, error, code));
    test_mode = 1'b1;
    #1;
    check(code === 5'd16 && busy === 1'b0, $sformatf("test_mode high: register at 16, idle; got %0d %b",
                                                    code, busy));
    run_op(1'b1, SEARCH_TMO_NS);
    check_search(16, 64.0 * period / TCK_NS);

    // ---- the nearer of r and r+1 on exact counts (synthetic DCHG): a tie keeps the lower code. r = 0 (no code
    // passes: 0 counted after the SAR), r = 10 (both counted in the SAR), r = 11 (r+1 counted after the SAR)
    use_syn = 1'b1;
    codes[0] = 0; codes[1] = 10; codes[2] = 11;
    for (int i = 0; i < 3; i++) begin
      syn_r = codes[i];
      begin_case($sformatf("tie_keeps_lower_r%0d", syn_r));
      syn_upper = 3190;                           // r: 3210, r+1: 3190, both 10 from 3200
      run_op(1'b1, SEARCH_TMO_NS);
      check_search(syn_r, 3210.0, 0.0, syn_r == 10 ? 5 : 6);   // r = 10: both counted in the SAR
      if (syn_r != 0) begin
        begin_case($sformatf("nearer_upper_r%0d", syn_r));
        syn_upper = 3191;                         // r+1 now 9 from 3200
        run_op(1'b1, SEARCH_TMO_NS);
        check_search(syn_r + 1, 3191.0, 0.0, syn_r == 10 ? 5 : 6);
      end
    end
    use_syn = 1'b0;

    // ---- start and measure with test_mode low: ignored
    begin_case("ignored_test_mode_low");
    @(negedge tck);
    test_mode = 1'b0;
    start = 1'b1;
    repeat (2) @(negedge tck);
    start = 1'b0;
    measure = 1'b1;
    repeat (2) @(negedge tck);
    measure = 1'b0;
    repeat (5) @(negedge tck);
    check(busy === 1'b0 && done === 1'b1 && error === 1'b0,
          $sformatf("idle, the last result's done kept; got busy %b done %b error %b", busy, done, error));
    test_mode = 1'b1;

    // ---- the count saturates at 32767 (64 periods of about 7 us): never wraps
    begin_case("count_saturates");
    IREF = iref_code[0] * 0.07;                   // about 140 kHz at code 0
    model_period(0, 4, period, ok);
    check(ok && period > 600.0 * TCK_NS && period < 950.0 * TCK_NS,
          $sformatf("model period at code 0 between 600 and 950 TCK (inside the watchdog); got %.1f",
                    period / TCK_NS));
    code_in = 5'd0;
    run_op(1'b0, 600.0e3);
    check(op_started && op_ended && done === 1'b1 && error === 1'b0,
          $sformatf("done 1, error 0; got done %b error %b", done, error));
    check(count === 15'd32767, $sformatf("count 32767 (64 periods are %.0f tck); got %0d",
                                         64.0 * period / TCK_NS, count));

    // ---- TRIM unknown (the memory not loaded yet, a floating bit, a count on an undriven code_in): the model
    // stops with DCHG x; a count ends with error; a known code runs it again at its old period
    begin_case("trim_unknown");
    IREF = iref_code[16];
    model_period(16, 16, period, ok);
    nvm_code = 5'bxxxxx;
    check_held(20.0e3, "nvm_code unknown, test_mode low", 1'b1);
    nvm_code = 5'b1z000;
    check_held(5.0e3, "nvm_code 1z000", 1'b1);
    model_period(16, 16, p_k, ok);
    check(ok && abs_r(p_k - period) <= 1.0e-3 * period,
          $sformatf("nvm_code 16 again: the model runs at its period %.3f ns +-0.1%%; got %.3f ns", period, p_k));
    test_mode = 1'b1;
    code_in = 5'bxxxxx;
    check_stopped_op(1'b0, "code_in unknown", 1'b1);
    code_in = 5'd16;
    run_op(1'b0, 100.0e3);
    check(op_started && op_ended && done === 1'b1 && error === 1'b0 && abs_r(count - 64.0 * period / TCK_NS) <= 1.0,
          $sformatf("code_in 16 again: count done, %.2f +-1; got done %b error %b count %0d",
                    64.0 * period / TCK_NS, done, error, count));

    // ---- IREF at or below zero or not a number: the model stops; a search and a count end with error; the
    // search at the current of search_code_16 then lands on 16 again
    begin_case("iref_zero");
    IREF = iref_code[16];
    model_period(16, 64, period, ok);
    test_mode = 1'b1;
    IREF = 0.0;
    check_held(10.0e3, "IREF 0", 1'b0);
    check_stopped_op(1'b1, "IREF 0", 1'b0);
    code_in = 5'd16;
    check_stopped_op(1'b0, "IREF 0", 1'b0);
    IREF = -IREF_NOM;
    check_held(5.0e3, "IREF -10 uA", 1'b0);
    IREF = $bitstoreal(64'h7ff8_0000_0000_0000);
    check_held(5.0e3, "IREF NaN", 1'b0);
    IREF = $bitstoreal(64'h7ff0_0000_0000_0000);
    check_held(5.0e3, "IREF +inf", 1'b0);
    IREF = iref_code[16];
    wait_edges(4, 20.0e3, ok);
    check(ok, "IREF back: the model runs again");
    run_op(1'b1, SEARCH_TMO_NS);
    check_search(16, 64.0 * period / TCK_NS);

    // ---- VREF at zero, and a VREF so low that the VL trip lies at or above the VH trip (the trough at or above
    // the peak): the model stops; a search and a count end with error; VREF back, a count as before
    begin_case("vref_zero");
    IREF = iref_code[16];
    model_period(16, 16, period, ok);
    test_mode = 1'b1;
    VREF = 0.0;
    check_held(10.0e3, "VREF 0", 1'b0);
    check_stopped_op(1'b1, "VREF 0", 1'b0);
    code_in = 5'd16;
    check_stopped_op(1'b0, "VREF 0", 1'b0);
    VREF = 0.01;
    check(model.trip_l(VREF) >= model.trip_h(VREF),
          $sformatf("VREF 10 mV: VL trip %.4f V at or above VH trip %.4f V", model.trip_l(VREF), model.trip_h(VREF)));
    check_held(5.0e3, "VREF 10 mV", 1'b0);
    VREF = 0.80;
    wait_edges(4, 20.0e3, ok);
    check(ok, "VREF back: the model runs again");
    run_op(1'b0, 100.0e3);
    check(op_started && op_ended && done === 1'b1 && error === 1'b0 && abs_r(count - 64.0 * period / TCK_NS) <= 1.0,
          $sformatf("count at 16: done, %.2f +-1; got done %b error %b count %0d",
                    64.0 * period / TCK_NS, done, error, count));

    // ---- DCHG wired straight from the model to the logic, no filter (an SoC simulation): an input that stops
    // the model during an operation ends it with error within the watchdog's time of the last edge, never done
    begin_case("direct_iref_zero_search");
    direct_stop(1'b1, 0);
    check(code === 5'd16, $sformatf("the search puts the code back to 16; got %0d", code));
    begin_case("direct_vref_zero_count");
    code_in = 5'd16;
    direct_stop(1'b0, 1);
    check(code === 5'd16, $sformatf("the count keeps code_in 16; got %0d", code));
    begin_case("direct_trim_unknown");
    code_in = 5'bxxxxx;
    direct_stop(1'b0, 2);
    code_in = 5'd16;
    use_direct = 1'b1;
    run_op(1'b0, 100.0e3);
    check(op_started && op_ended && done === 1'b1 && error === 1'b0,
          $sformatf("code_in 16 again, direct: the count is done; got done %b error %b", done, error));
    use_direct = 1'b0;

    // ---- summary
    foreach (failed_cases[i]) $display("failed case: %s", failed_cases[i]);
    $display("failures = %0d", failures);
    $display("END rowramp_logic_tb");
    $finish;
  end

  // a bench that hangs is not a pass: no summary, the runner fails the run
  initial begin
    #20.0e6;
    $fatal(1, "rowramp_logic_tb: simulation time guard (20 ms) reached in case %s", case_name);
  end

endmodule
