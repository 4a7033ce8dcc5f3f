// rowramp_trim: production trim logic of the rowramp ramp generator.
//
// In the product (test_mode low, no tester clock) the stored code from non-volatile memory passes straight to
// TRIM4..0 (code). On the tester (test_mode high, tck 100 MHz) it counts tck cycles over 64 ramp periods and runs a
// 5-bit successive-approximation search for the code nearest 2.00 MHz:
//   - a count: apply the code, skip the partial period to the first DCHG edge and nine whole periods (the trim
//     DAC's bias settles after a code that turns bits on, about 4 us: doc/design-notes.md, note 16), then count
//     tck from the 10th to the 74th edge; the count saturates at 32767;
//   - SAR, MSB first: r = the largest code whose count is >= 3200 (64 periods at 2.00 MHz; the frequency rises
//     with the code), 0 if none;
//   - then r and r+1 (not past 31): the one not yet counted is counted, and the code whose count lies nearer 3200
//     is kept (a tie keeps the lower code); count shows the kept code's count.
// measure counts once at code_in. A watchdog ends a busy operation with error if 1024 tck pass without a DCHG edge,
// or with DCHG unknown in simulation (the code goes to 16 in a search, stays at code_in in measure). test_mode
// falling abandons an operation.
// start and measure act on their rising edges while idle with test_mode high; start wins if both rise together.
// count holds a result when done is high; during an operation and after an error it holds a count in progress.

module rowramp_trim (
    input  logic        tck,       // tester clock, 100 MHz; stopped in the product
    input  logic        rst_n,     // asynchronous reset, active low
    input  logic        test_mode,
    input  logic [4:0]  nvm_code,  // stored code, passed through while test_mode is low
    input  logic        start,     // rising edge: run the search
    input  logic        measure,   // rising edge: count once at code_in
    input  logic [4:0]  code_in,
    input  logic        dchg,      // the macro's DCHG, asynchronous to tck
    output logic [4:0]  code,      // to TRIM4..0
    output logic [14:0] count,
    output logic        busy,
    output logic        done,
    output logic        error
);

  localparam logic [14:0] TARGET    = 15'd3200;  // 64 periods x 100 MHz / 2.00 MHz
  localparam logic [4:0]  UNTRIMMED = 5'd16;
  localparam logic [6:0]  EDGE_START = 7'd10;    // counting starts at the 10th edge after the code is applied
  localparam logic [6:0]  EDGE_STOP  = 7'd74;    // ... and stops at the 74th, 64 periods later

  localparam logic [1:0] S_IDLE  = 2'd0,
                         S_COUNT = 2'd1,   // skipping, then counting
                         S_EVAL  = 2'd2,   // a count is complete: SAR step or last count stored
                         S_PICK  = 2'd3;   // r against r+1

  // DCHG: two-flop synchroniser, then a rising-edge detect (one pulse a period)
  logic dchg_s1, dchg_s2, dchg_s3;
  always_ff @(posedge tck or negedge rst_n)
    if (!rst_n) {dchg_s1, dchg_s2, dchg_s3} <= 3'b000;
    else        {dchg_s1, dchg_s2, dchg_s3} <= {dchg, dchg_s1, dchg_s2};
  wire edge_p = dchg_s2 & ~dchg_s3;

  // start / measure edges; reset to 1 so that a level held high through reset does not launch an operation
  logic start_q, measure_q;
  always_ff @(posedge tck or negedge rst_n)
    if (!rst_n) {start_q, measure_q} <= 2'b11;
    else        {start_q, measure_q} <= {start, measure};
  wire start_rise   = start & ~start_q;
  wire measure_rise = measure & ~measure_q;

  logic [1:0]  state;
  logic        search;   // 1: search, 0: measure
  logic        last;     // the count after the SAR (r or r+1)
  logic        at_hi;    // after the SAR: code_r holds r+1 (else r = 0)
  logic [4:0]  trial;    // one-hot SAR bit under trial
  logic [4:0]  code_r;
  logic [6:0]  edges;    // period edges since the code was applied
  logic [14:0] cnt;
  logic [14:0] cnt_lo;   // count at the latest passing trial, later at r
  logic [14:0] cnt_hi;   // count at the latest failing trial, later at r+1
  logic [9:0]  wd;
  logic        busy_q, done_q, error_q;

  // the search's comparison: a count at or above 3200 is a frequency at or below 2.00 MHz
  wire pass = (cnt >= TARGET);

  wire [14:0] cnt_inc = (&cnt) ? cnt : cnt + 15'd1;   // saturates, never wraps
  wire [4:0]  kept    = pass ? code_r : (code_r & ~trial);

  function automatic logic [14:0] distance(input logic [14:0] x);
    distance = (x >= TARGET) ? x - TARGET : TARGET - x;
  endfunction
  wire pick_hi = distance(cnt_hi) < distance(cnt_lo);   // a tie keeps the lower code

  // 1024 tck without an edge; no edge term, so that an unknown DCHG (a stopped model in simulation) fires it too
  wire wd_fire = busy_q & (&wd);

  always_ff @(posedge tck or negedge rst_n) begin
    if (!rst_n) begin
      state   <= S_IDLE;
      search  <= 1'b0;
      last    <= 1'b0;
      at_hi   <= 1'b0;
      trial   <= 5'd0;
      code_r  <= UNTRIMMED;
      edges   <= 7'd0;
      cnt     <= 15'd0;
      cnt_lo  <= 15'd0;
      cnt_hi  <= 15'd0;
      wd      <= 10'd0;
      busy_q  <= 1'b0;
      done_q  <= 1'b0;
      error_q <= 1'b0;
    end else begin
      // watchdog: runs only while busy, cleared by each period edge (and idle, so by start / measure)
      if (!busy_q || edge_p) wd <= 10'd0;
      else                   wd <= wd + 10'd1;

      if (busy_q && !test_mode) begin
        // abandoned: back to the state after reset
        state  <= S_IDLE;
        busy_q <= 1'b0;
        code_r <= UNTRIMMED;
        cnt    <= 15'd0;
      end else if (wd_fire) begin
        state   <= S_IDLE;
        busy_q  <= 1'b0;
        error_q <= 1'b1;
        if (search) code_r <= UNTRIMMED;
      end else begin
        case (state)
          S_IDLE:
            if (test_mode && (start_rise || measure_rise)) begin
              state   <= S_COUNT;
              busy_q  <= 1'b1;
              done_q  <= 1'b0;
              error_q <= 1'b0;
              search  <= start_rise;
              last    <= 1'b0;
              trial   <= 5'b10000;
              code_r  <= start_rise ? UNTRIMMED : code_in;   // first trial: MSB alone
              edges   <= 7'd0;
              cnt     <= 15'd0;
            end

          S_COUNT: begin
            // cnt first times the two cycles after the code changed: an edge seen then left DCHG before it
            // (synchroniser latency) and is not a period under this code
            cnt <= cnt_inc;
            if (edge_p && (edges != 7'd0 || cnt >= 15'd2)) begin
              edges <= edges + 7'd1;
              if (edges == EDGE_START - 7'd1) cnt <= 15'd0;   // counting starts
              if (edges == EDGE_STOP - 7'd1) state <= S_EVAL;
            end
          end

          S_EVAL: begin
            edges <= 7'd0;
            if (!search) begin
              state  <= S_IDLE;
              busy_q <= 1'b0;
              done_q <= 1'b1;
            end else if (last) begin
              if (at_hi) cnt_hi <= cnt;
              else       cnt_lo <= cnt;
              state <= S_PICK;
            end else begin
              if (pass) cnt_lo <= cnt;
              else      cnt_hi <= cnt;
              if (!trial[0]) begin
                // next SAR trial: kept bits with the next bit set
                trial  <= trial >> 1;
                code_r <= kept | (trial >> 1);
                cnt    <= 15'd0;
                state  <= S_COUNT;
              end else if (pass && code_r == 5'd31) begin
                // r = 31: nothing above it
                state  <= S_IDLE;
                busy_q <= 1'b0;
                done_q <= 1'b1;
              end else if (pass) begin
                // r odd, counted last: count r+1
                code_r <= code_r + 5'd1;
                at_hi  <= 1'b1;
                last   <= 1'b1;
                cnt    <= 15'd0;
                state  <= S_COUNT;
              end else if (kept == 5'd0) begin
                // no code passed: r = 0, count it (1 was the last trial)
                code_r <= 5'd0;
                at_hi  <= 1'b0;
                last   <= 1'b1;
                cnt    <= 15'd0;
                state  <= S_COUNT;
              end else begin
                // r even: r passed at its own trial and r+1 (this trial, still applied) failed; both counted
                at_hi <= 1'b1;
                state <= S_PICK;
              end
            end
          end

          S_PICK: begin
            if (at_hi) code_r <= pick_hi ? code_r : code_r - 5'd1;
            else       code_r <= {4'd0, pick_hi};
            cnt    <= pick_hi ? cnt_hi : cnt_lo;
            state  <= S_IDLE;
            busy_q <= 1'b0;
            done_q <= 1'b1;
          end

          default: state <= S_IDLE;
        endcase
      end
    end
  end

  // without a tester clock the stored code must reach TRIM: a plain multiplexer, no flop on the way
  assign code  = test_mode ? code_r : nvm_code;
  assign count = cnt;
  assign busy  = busy_q;
  assign done  = done_q;
  assign error = error_q;

endmodule
