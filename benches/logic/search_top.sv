// The model search of the trim bench: rowramp_trim searching against the real-number model (model/rowramp_model.sv)
// at the characterisation's supply and references (27 C, 1.20 V, vref, iref; the parameter file is the one
// benches/model_params.py wrote for this corner and sample, named by +rowramp_params=PATH).
// The model powers up at 10 ns; reset is released at 100 ns and start rises at 250 ns, as on the tester. When the
// search ends it prints, as "name = number" lines: code, count, error, the search time, the model's own period
// and frequency at the code, and its period at every code (period_s, the period equation: model_period_cK_ns). A search that has not ended after LIMIT_US fails
// ($fatal, exit status 1).
`timescale 1ns / 1fs

module search_top;
    real         vdd = 0.0, vref, iref;
    logic        tck = 1'b0, rst_n = 1'b0, start = 1'b0;
    logic [4:0]  code;
    logic [14:0] count;
    logic        busy, done, error, dchg;
    real         ramp, period;
    localparam real LIMIT_US = 2000.0;

    always #5 tck = ~tck;   // 100 MHz

    rowramp_model u_macro (.VDD(vdd), .VSS(0.0), .VREF(vref), .IREF(iref), .TRIM(code), .RAMP(ramp), .DCHG(dchg));

    // a stopped model's unknown DCHG reaches the logic as its last level (a pin that has stopped moving), so the
    // watchdog ends the search with error; an x in the synchroniser would keep it from firing in simulation
    logic dchg_lvl = 1'b0;
    always @(dchg) if (dchg === 1'b0 || dchg === 1'b1) dchg_lvl = dchg;

    rowramp_trim u_trim (
        .tck(tck), .rst_n(rst_n), .test_mode(1'b1), .nvm_code(5'd0), .start(start), .measure(1'b0),
        .code_in(5'd0), .dchg(dchg_lvl), .code(code), .count(count), .busy(busy), .done(done), .error(error));

    initial begin
        wait (u_macro.loaded);
        vref = u_macro.VREF_CHAR;
        iref = u_macro.IREF_CHAR;
        #10  vdd = u_macro.VDD_CHAR;
        #90  rst_n = 1'b1;
        #150 start = 1'b1;
        fork
            wait (done || error);
            #(LIMIT_US * 1000.0) $fatal(1, "search_top: no result after %0.0f us", LIMIT_US);
        join_any
        disable fork;
        period = u_macro.period_s(code, vref, iref);
        $display("code = %0d", code);
        $display("count = %0d", count);
        $display("error = %0d", error);
        $display("search_us = %0.3f", $realtime / 1000.0);
        $display("model_period_ns = %0.6f", period * 1e9);
        $display("model_freq_mhz = %0.6f", 1e-6 / period);
        for (int c = 0; c < 32; c++)
            $display("model_period_c%0d_ns = %0.6f", c, u_macro.period_s(c[4:0], vref, iref) * 1e9);
        $finish;
    end
endmodule
