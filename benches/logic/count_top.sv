// The trim logic as the transistor count runs it: rowramp_trim in measure mode at CODE_IN, inside ngspice's
// d_cosim (Icarus), its code driving the macro's TRIM4..0 and the macro's DCHG driving its dchg input
// (benches/count.sp). One input vector and one output vector, as d_cosim maps them (first bridge port = MSB):
//   din[0]  = DCHG (through an adc_bridge at vdd/2)
//   dout    = code[4:0] (through dac_bridges to the trim bits); busy, done and error stay inside (count.txt):
//             an output that changes during the run can meet a step that ngspice rejects (design note 23)
// The tester clock tck (100 MHz) is made here. Reset is released at 2 ns and measure rises at 6 ns, after the first
// tck edge (a level high through reset launches nothing), so the code is applied at the edge at 15 ns, with the
// supply (rising from 10 ns) at 30 mV: the macro powers up at the code,
// as the ramp bench's does, and no code step comes during the run (a step after power-up upset the DAC, and the
// analog step that it made ngspice reject sent the co-simulation's time backwards, design note 23). When done or
// error rises, the result is written to count.txt: "count = N", "code = C", "error = E", "t_ns = T" (its time).
`timescale 1ns / 1ps

module count_top #(parameter int CODE_IN = 16) (
    input  wire [0:0] din,
    output wire [4:0] dout
);
    logic        tck = 1'b0, rst_n = 1'b0, measure = 1'b0;
    logic [4:0]  code;
    logic [14:0] count;
    logic        busy, done, error;
    integer      fd;

    always #5 tck = ~tck;   // 100 MHz

    // DCHG as the synchroniser's first flop takes it: the adc_bridge passes an unknown for the few ps that DCHG
    // spends between its thresholds, and a tck edge that lands there would carry x through the synchroniser and
    // lose that period's edge (a count of 65 periods, design note 19); a real flop resolves such a sample to 0 or 1,
    // here to 0 (the edge is then seen one tck later)
    wire dchg_rx = (din[0] === 1'b1);

    rowramp_trim u_trim (
        .tck(tck), .rst_n(rst_n), .test_mode(1'b1), .nvm_code(5'd0),
        .start(1'b0), .measure(measure), .code_in(CODE_IN[4:0]), .dchg(dchg_rx),
        .code(code), .count(count), .busy(busy), .done(done), .error(error));

    assign dout = code;

    initial begin
        #2 rst_n = 1'b1;
        #4 measure = 1'b1;
    end

    task automatic report;
        fd = $fopen("count.txt", "w");
        $fdisplay(fd, "count = %0d", count);
        $fdisplay(fd, "code = %0d", code);
        $fdisplay(fd, "error = %0d", error);
        $fdisplay(fd, "t_ns = %0.3f", $realtime);
        $fclose(fd);
    endtask

    always @(posedge done) report();
    always @(posedge error) report();
endmodule
