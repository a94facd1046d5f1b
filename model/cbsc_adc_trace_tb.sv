`timescale 1ns / 1ps

// Prints the controller's and the stage model's signals over two conversions, for the timing diagram.
module cbsc_adc_trace_tb;

  localparam real CLOCK_NS = 1.0e3 / 1.2;

  real        vin = 0.7198;
  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [9:0] code;
  logic       valid;
  integer     trace;
  string      path;

  cbsc_adc_behavioural dut (
      .vin  (vin),
      .clk  (clk),
      .rst_n(rst_n),
      .code (code),
      .valid(valid)
  );

  always #(CLOCK_NS / 2.0) clk = ~clk;

  initial begin
    repeat (3) @(posedge clk);
    rst_n = 1'b1;
    if (!$value$plusargs("trace=%s", path)) $fatal(1, "no +trace=FILE given");
    trace = $fopen(path, "w");

    @(posedge valid);
    wait (dut.controller.count == 4'd11);
    @(negedge clk);
    $fdisplay(trace, "# time_ns clk count track sel_in strobe_in xfer_a xfer_b refp refn status hi lo valid code");
    $fmonitor(trace, "%.3f %b %0d %b %b %b %b %b %b %b %b %b %b %b %0d", $realtime, clk, dut.controller.count,
             dut.track, dut.sel_in, dut.strobe_in, dut.xfer_a, dut.xfer_b, dut.refp, dut.refn,
             dut.status, dut.hi, dut.lo, valid, code);
    repeat (2) @(posedge valid);
    @(negedge clk);
    $fclose(trace);
    $finish;
  end

endmodule
