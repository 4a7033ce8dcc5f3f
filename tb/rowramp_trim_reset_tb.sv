// Reset test of rowramp_trim: after rst_n is asserted, with tck running and with tck stopped, idle and in the middle
// of an operation, every output bit (code, count, busy, done, error: 23 bits) must be 0 or 1.
// Each check prints "CHECK label: unknown N of 23"; the end prints "unknown_outputs = N" (the sum) and the end marker.
// The inputs are known throughout, except where a check says otherwise; DCHG comes from a plain square wave here
// (the model is not needed to reset flops). Run with tb/logic.py.
`timescale 1ns/1ps

module rowramp_trim_reset_tb;

  logic tck, tck_en, rst_n, test_mode, start, measure, dchg, dchg_en;
  logic [4:0] nvm_code, code_in;
  wire  [4:0]  code;
  wire  [14:0] count;
  wire  busy, done, error;

  rowramp_trim dut (.tck(tck), .rst_n(rst_n), .test_mode(test_mode), .nvm_code(nvm_code), .start(start),
                    .measure(measure), .code_in(code_in), .dchg(dchg), .code(code), .count(count), .busy(busy),
                    .done(done), .error(error));

  initial begin
    tck = 1'b0;
    forever begin
      #5;
      if (tck_en) tck = ~tck;
    end
  end

  // a 2 MHz DCHG, high for 10% of the period
  initial begin
    dchg = 1'b0;
    forever begin
      #450;
      if (dchg_en) dchg = 1'b1;
      #50;
      dchg = 1'b0;
    end
  end

  integer unknown_total = 0;

  task automatic check_known(input string label);
    logic [22:0] outs;
    integer n;
    outs = {code, count, busy, done, error};
    n = 0;
    for (int i = 0; i < 23; i++) if ($isunknown(outs[i])) n = n + 1;
    unknown_total = unknown_total + n;
    $display("CHECK %s: unknown %0d of 23 (code %b count %b busy %b done %b error %b)", label, n, code, count,
             busy, done, error);
  endtask

  initial begin
    tck_en = 1'b0; rst_n = 1'b1; test_mode = 1'b1; start = 1'b0; measure = 1'b0; dchg_en = 1'b0;
    nvm_code = 5'd9; code_in = 5'd3;

    // tck stopped from the start: reset asserted, no clock edge ever
    #5 rst_n = 1'b0;
    #2 check_known("stopped_reset_test_mode_high");
    test_mode = 1'b0;
    #2 check_known("stopped_reset_test_mode_low");
    nvm_code = 5'd27;
    #2 check_known("stopped_reset_nvm_changed");
    start = 1'bx; measure = 1'bx; dchg = 1'bx;          // unknown inputs cannot reach a flop held in reset
    test_mode = 1'b1;
    #2 check_known("stopped_reset_inputs_unknown");
    start = 1'b0; measure = 1'b0; dchg = 1'b0;
    #5 rst_n = 1'b1;
    #5 check_known("stopped_released");

    // tck running: reset asserted between edges, checked over several cycles, both test_mode levels
    tck_en = 1'b1;
    repeat (5) @(posedge tck);
    #2.3 rst_n = 1'b0;
    #1 check_known("running_reset_at_once");
    repeat (3) @(posedge tck);
    #1 check_known("running_reset_3_cycles");
    test_mode = 1'b0;
    @(posedge tck);
    #1 check_known("running_reset_test_mode_low");
    test_mode = 1'b1;
    @(negedge tck) rst_n = 1'b1;
    repeat (2) @(posedge tck);
    #1 check_known("running_released");

    // in the middle of a search: reset with tck running, then tck stopped while still in reset
    dchg_en = 1'b1;
    @(negedge tck) start = 1'b1;
    @(negedge tck) start = 1'b0;
    repeat (3000) @(posedge tck);
    #3.1 rst_n = 1'b0;
    #1 check_known("search_reset_running");
    @(negedge tck) tck_en = 1'b0;
    #40 check_known("search_reset_then_stopped");
    rst_n = 1'b1;
    #20 check_known("search_released_stopped");
    tck_en = 1'b1;

    // in the middle of a measure: tck stops first, then reset comes
    @(negedge tck) measure = 1'b1;
    @(negedge tck) measure = 1'b0;
    repeat (2000) @(posedge tck);
    @(negedge tck) tck_en = 1'b0;
    #30 rst_n = 1'b0;
    #1 check_known("measure_stopped_then_reset");
    test_mode = 1'b0;
    #1 check_known("measure_stopped_reset_test_mode_low");
    #20 rst_n = 1'b1;
    #5 check_known("measure_released_stopped");

    $display("unknown_outputs = %0d", unknown_total);
    $display("END rowramp_trim_reset_tb");
    $finish;
  end

  initial begin
    #1.0e6;
    $fatal(1, "rowramp_trim_reset_tb: simulation time guard reached");
  end

endmodule
