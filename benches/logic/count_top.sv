// The trim logic as the transistor count runs it: rowramp_trim in measure mode at CODE_IN, inside ngspice's
// d_cosim (Icarus), its code driving the macro's TRIM4..0 and the macro's DCHG driving its dchg input
// (benches/count.sp). One input vector and one output vector, as d_cosim maps them (first bridge port = MSB):
//   din[0]  = DCHG (through an adc_bridge at vdd/2)
//   dout    = {error, done, busy, code[4:0]} (through dac_bridges to the trim bits)
// The tester clock tck (100 MHz) is made here. Reset is held until 100 ns, while the supply ramps, and measure
// rises at 250 ns, after the supply is up. When done or error rises, the result is written to count.txt:
// "count = N", "code = C", "error = E", "t_ns = T" (the time it came).
`timescale 1ns / 1ps

module count_top #(parameter int CODE_IN = 16) (
    input  wire [0:0] din,
    output wire [7:0] dout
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

    assign dout = {error, done, busy, code};

    initial begin
        #100 rst_n = 1'b1;
        #150 measure = 1'b1;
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
