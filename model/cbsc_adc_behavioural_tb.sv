`timescale 1ns / 1ps

// Self-checking testbench of the behavioural converter: DC inputs, over-range inputs and a slow ramp.
module cbsc_adc_behavioural_tb;

  localparam real CLOCK_NS      = 1.0e3 / 1.2;
  localparam real BOTTOM_V      = 0.4;
  localparam real SPAN_V        = 1.0;
  localparam int  RAMP_CONVERSIONS = 4096;
  localparam real RAMP_START_V  = 0.399;
  localparam real RAMP_STOP_V   = 1.401;
  localparam int  REPORTED      = 10;

  real        vin = 0.9;
  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [9:0] code;
  logic       valid;

  real  sampled[$];
  int   failures = 0;
  int   checked = 0;
  int   timeouts = 0;
  real  worst = 0.0;
  bit   seen[1024];
  bit   ramping = 1'b0;
  real  ramp_step;

  cbsc_adc_behavioural dut (
      .vin  (vin),
      .clk  (clk),
      .rst_n(rst_n),
      .code (code),
      .valid(valid)
  );

  always #(CLOCK_NS / 2.0) clk = ~clk;

  // Ideal code, clipped
  function automatic real ideal_code(input real level);
    real centre;
    centre = (level - BOTTOM_V) / SPAN_V * 1024.0 - 0.5;
    if (centre < 0.0) centre = 0.0;
    if (centre > 1023.0) centre = 1023.0;
    return centre;
  endfunction

  task automatic fail(input string what);
    failures++;
    if (failures <= REPORTED) $display("FAIL %s", what);
  endtask

  // Sampled inputs, in conversion order
  always @(negedge dut.track)
    if (rst_n) sampled.push_back(vin);

  // Code check
  always @(negedge clk)
    if (valid) begin
      real level;
      real error;
      if (sampled.size() == 0) begin
        fail($sformatf("code %0d at %0t ns with no sampled input", code, $time));
      end else begin
        level = sampled.pop_front();
        error = code - ideal_code(level);
        checked++;
        if (error > worst || -error > worst) worst = (error > 0.0) ? error : -error;
        if (ramping) seen[code] = 1'b1;
        if (error > 1.0 || error < -1.0)
          fail($sformatf("vin %.6f V gave code %0d, ideal %.2f", level, code, ideal_code(level)));
      end
    end

  // Coarse timeouts seen by the controller
  always @(negedge clk)
    if (rst_n && dut.status && dut.controller.count >= 4'd3) timeouts++;

  // Slow ramp, moved at the falling edge, away from the sampling edge
  always @(negedge clk)
    if (ramping && vin < RAMP_STOP_V) vin = vin + ramp_step;

  task automatic hold(input real level, input int conversions);
    vin = level;
    repeat (conversions) @(posedge valid);
  endtask

  initial begin
    repeat (3) @(posedge clk);
    rst_n = 1'b1;

    // DC inputs
    hold(0.4005, 3);
    hold(0.4698, 3);
    hold(0.5948, 3);
    hold(0.7198, 3);
    hold(0.8448, 3);
    hold(0.9, 3);
    hold(0.9698, 3);
    hold(1.0948, 3);
    hold(1.2198, 3);
    hold(1.3448, 3);
    hold(1.3995, 3);

    // Over range
    timeouts = 0;
    hold(1.41, 3);
    if (timeouts == 0) fail("1.41 V never timed out the coarse ramp");
    hold(0.39, 3);

    // Slow ramp
    @(posedge valid);
    ramp_step = (RAMP_STOP_V - RAMP_START_V) / (RAMP_CONVERSIONS * 12.0);
    vin = RAMP_START_V;
    ramping = 1'b1;
    repeat (RAMP_CONVERSIONS + 2) @(posedge valid);
    @(negedge clk);
    ramping = 1'b0;

    for (int k = 0; k < 1024; k++)
      if (!seen[k]) fail($sformatf("code %0d never appeared on the ramp", k));

    $display("conversions = %0d", checked);
    $display("worst_error_lsb = %.3f", worst);
    $display("failures = %0d", failures);
    $finish;
  end

  // A hung bench prints no figure.
  initial begin
    #(CLOCK_NS * 12.0 * (RAMP_CONVERSIONS + 100));
    $fatal(1, "testbench timed out with %0d codes checked", checked);
  end

endmodule
