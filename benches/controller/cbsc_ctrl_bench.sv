`timescale 1ns / 1ps

// Self-checking testbench of cbsc_ctrl around a behavioural stage with offset bit comparators
module cbsc_ctrl_bench;

  localparam real PERIOD      = 833.333;
  localparam int  FRAMES      = 1100;
  localparam int  CONVERSIONS = 1000;
  localparam real VCM         = 0.9;
  localparam real THRESHOLD   = 0.125;
  localparam real OFFSET_MAX  = 0.1;
  localparam real CEILING     = 1.45;
  localparam real RESET_SHARE = 0.04;
  localparam real OVER_SHARE  = 0.1;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       hi = 1'b0;
  logic       lo = 1'b0;
  logic       status = 1'b0;
  logic       track, xfer_a, xfer_b, refp, refn, sel_in, strobe_in, cmp_on, valid;
  logic [9:0] code;

  cbsc_ctrl controller (.*);

  always #(PERIOD / 2) clk = ~clk;

  // Random draws
  integer seed = 20261;

  function automatic real uniform(input real low, input real high);
    uniform = low + (high - low) * ($unsigned($random(seed)) / 4294967296.0);
  endfunction

  // Input of one conversion: 0.1 to 0.4 LSB above the lower edge of a code, or beyond full scale
  function automatic real draw_input();
    if (uniform(0.0, 1.0) < OVER_SHARE)
      draw_input = (uniform(0.0, 1.0) < 0.5) ? uniform(0.25, 0.399) : uniform(1.4, 1.55);
    else
      draw_input = 0.4 + ($floor(uniform(0.0, 1024.0)) + uniform(0.1, 0.4)) / 1024.0;
  endfunction

  // With D = 2048 (v - 0.4) - 2 r10 and the last residue r10 within 0.5 V, an input in the lower half
  // of an LSB gives exactly this code whatever digit errors the redundancy absorbs.
  function automatic int ideal_code(input real v);
    if (v < 0.4)       ideal_code = 0;
    else if (v >= 1.4) ideal_code = 1023;
    else               ideal_code = int'($floor((v - 0.4) * 1024.0));
  endfunction

  // Stage arithmetic
  function automatic real transfer(input real residue, input int digit);
    real target;
    target = 2.0 * residue - 0.5 * digit;
    if (target + VCM > CEILING) transfer = CEILING - VCM;
    else if (target + VCM < 0.0) transfer = -VCM;
    else transfer = target;
  endfunction

  function automatic int decide(input real residue, input real high, input real low);
    if (residue > high)     decide = 1;
    else if (residue < low) decide = -1;
    else                    decide = 0;
  endfunction

  // Digits with ideal comparators, packed two bits a digit
  function automatic int ideal_digits(input real v);
    real residue;
    int  digit;
    ideal_digits = 0;
    residue = v - VCM;
    for (int k = 1; k <= 10; k++) begin
      digit = decide(residue, THRESHOLD, -THRESHOLD);
      ideal_digits = ideal_digits * 4 + digit + 1;
      residue = transfer(residue, digit);
    end
  endfunction

  // Bench state
  real    vin = 0.4 + 700.25 / 1024.0;
  real    offset_high = 0.0;
  real    offset_low = 0.0;
  int     phase = 11;
  int     frames_done = 0;
  int     generation = 0;
  logic   started = 1'b0;
  int     failures = 0;
  int     checked = 0;
  int     redundant = 0;
  int     timeouts = 0;
  int     resets = 0;
  real    expected_q[$];
  int     formula_q[$];
  int     digits_q[$];
  logic   timeout_q[$];

  initial $timeformat(-9, 1, " ns", 0);

  task automatic fail(input string message);
    failures++;
    if (failures <= 20) $display("FAIL %t: %s", $realtime, message);
  endtask

  // Frame count and sampled inputs
  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase       = 11;
      frames_done = 0;
      started     = 1'b0;
      expected_q.delete();
      formula_q.delete();
      digits_q.delete();
      timeout_q.delete();
    end else begin
      if (phase == 11 && started) frames_done++;
      phase   = (phase + 1) % 12;
      started = 1'b1;
      if (phase == 2) expected_q.push_back(vin);
    end
  end

  // Behavioural stage
  real  residue;
  logic holding = 1'b0;
  logic holder_b;
  int   decisions;
  int   formula;
  int   digit_trace;
  logic timed_out_any;
  int   last_digit;
  int   stage_generation;

  task automatic record(input int digit);
    decisions++;
    last_digit  = digit;
    formula     = formula + digit * (1 << (10 - decisions));
    digit_trace = digit_trace * 4 + digit + 1;
    if (decisions == 10 && stage_generation == generation) begin
      formula_q.push_back(formula);
      digits_q.push_back(digit_trace);
      timeout_q.push_back(timed_out_any);
    end
  endtask

  task automatic strobe(input real residue_now);
    int digit;
    #5;
    digit = decide(residue_now, THRESHOLD + offset_high, -THRESHOLD + offset_low);
    hi = (digit == 1);
    lo = (digit == -1);
    record(digit);
  endtask

  // The first digit is strobed on vin while sel_in selects it
  always @(posedge strobe_in) begin
    if (!holding || decisions != 0) fail("first-digit strobe outside clock 2");
    else if (!sel_in) fail("first-digit strobe with the bit comparators on vout");
    else strobe(vin - VCM);
  end

  always @(posedge clk) begin : stage
    logic was_tracking;
    int   reference;
    real  target;
    logic timed_out;

    was_tracking = track;
    #1;
    status = 1'b0;

    if (!rst_n) begin
      holding = 1'b0;
    end else if (was_tracking && !track) begin
      residue          = vin - VCM;
      holding          = 1'b1;
      holder_b         = 1'b0;
      decisions        = 0;
      formula          = 1024;
      digit_trace      = 0;
      timed_out_any    = 1'b0;
      stage_generation = generation;
    end else if (xfer_a || xfer_b) begin
      reference = refp ? 1 : refn ? -1 : 0;
      if (xfer_a && xfer_b) fail("both pairs transfer");
      if (refp && refn) fail("both references selected");
      if (sel_in) fail("bit comparators left on vin during a transfer");

      if (!holding || decisions == 0) begin
        fail("transfer with no sampled residue or digit");
      end else begin
        if (xfer_b != holder_b) fail("transfer on the pair that is not holding the residue");
        if (reference != last_digit) fail($sformatf("reference %0d for digit %0d", reference, last_digit));
        target    = 2.0 * residue - 0.5 * reference;
        timed_out = (target + VCM > CEILING);
        residue   = transfer(residue, reference);
        holder_b  = !holder_b;

        // Preset, then the coarse ramp with the status line high until the first crossing
        #43 status = 1'b1;
        if (!timed_out) begin
          #(20.0 + 80.0 * (residue + VCM) / CEILING) status = 1'b0;
          #(uniform(150.0, 500.0));
          if (stage_generation == generation) begin
            if (sel_in) fail("bit comparators on vin at S");
            else strobe(residue);
          end
        end else begin
          // No S, so the bit comparators keep their state or show anything, and only status counts
          #(uniform(250.0, 600.0));
          case ($unsigned($random(seed)) % 4)
            0: {hi, lo} = 2'b00;
            1: {hi, lo} = 2'b01;
            2: {hi, lo} = 2'b10;
            default: ;
          endcase
          timed_out_any = 1'b1;
          record(1);
        end
      end
    end
  end

  // Phase outputs, valid and codes, checked in the middle of every clock
  always @(negedge clk) begin : checks
    int   expected;
    real  sampled;
    logic expect_valid;

    #1;
    if (rst_n && started) begin
      if (track !== (phase <= 1)) fail($sformatf("track %b in clock %0d", track, phase));
      if (sel_in !== (phase <= 2)) fail($sformatf("sel_in %b in clock %0d", sel_in, phase));
      if (xfer_a !== (phase >= 3 && phase % 2 == 1)) fail($sformatf("xfer_a %b in clock %0d", xfer_a, phase));
      if (xfer_b !== (phase >= 4 && phase % 2 == 0)) fail($sformatf("xfer_b %b in clock %0d", xfer_b, phase));
      if (phase < 3 && (refp !== 1'b0 || refn !== 1'b0)) fail($sformatf("reference in clock %0d", phase));
      if (strobe_in !== (phase == 2)) fail($sformatf("strobe_in %b in clock %0d", strobe_in, phase));

      expect_valid = (phase == 0 && frames_done > 0);
      if (valid !== expect_valid) fail($sformatf("valid %b in clock %0d", valid, phase));
      if (cmp_on !== !expect_valid) fail($sformatf("cmp_on %b in clock %0d", cmp_on, phase));

      if (expect_valid) begin
        if (expected_q.size() == 0 || formula_q.size() == 0) begin
          fail("code with no conversion behind it");
        end else begin
          sampled  = expected_q.pop_front();
          expected = ideal_code(sampled);
          checked++;
          if (code !== 10'(expected))
            fail($sformatf("code %0d for %.6f V, ideal %0d", code, sampled, expected));
          if (code !== 10'(formula_q[0] >> 1))
            fail($sformatf("code %0d against the correction of the stage's digits, %0d", code, formula_q[0] >> 1));
          if (digits_q[0] != ideal_digits(sampled)) redundant++;
          if (timeout_q[0]) timeouts++;
          void'(formula_q.pop_front());
          void'(digits_q.pop_front());
          void'(timeout_q.pop_front());
        end
      end
    end else if (!rst_n && valid !== 1'b0) begin
      fail("valid during reset");
    end
  end

  // Stimulus: one frame of twelve clocks at a time, with a reset in a few of them
  task automatic pulse_reset();
    real assert_at;
    int  hold;

    repeat ($unsigned($random(seed)) % 12) @(posedge clk);
    assert_at = uniform(20.0, PERIOD - 20.0);
    #(assert_at);
    rst_n = 1'b0;
    generation++;
    resets++;
    {hi, lo} = 2'($unsigned($random(seed)));

    // Released in the same clock, or one to three edges later, never within 20 ns of an edge
    hold = $unsigned($random(seed)) % 4;
    if (hold == 0 && assert_at < PERIOD - 60.0) begin
      #(uniform(10.0, PERIOD - 20.0 - assert_at));
    end else begin
      repeat (hold == 0 ? 1 : hold) @(posedge clk);
      #(uniform(20.0, PERIOD - 20.0));
    end
    rst_n = 1'b1;
  endtask

  task automatic new_input(input real delay);
    #(delay);
    vin         = draw_input();
    offset_high = uniform(-OFFSET_MAX, OFFSET_MAX);
    offset_low  = uniform(-OFFSET_MAX, OFFSET_MAX);
  endtask

  initial begin
    real change;

    #(1.5 * PERIOD + 10.0);
    rst_n = 1'b1;

    for (int frame = 0; frame < FRAMES; frame++) begin
      do begin
        @(posedge clk);
        #0.1;
      end while (phase != 0);

      // Input changes in clock 0 or 1, never within 20 ns of an edge
      change = uniform(20.0, PERIOD - 40.0);
      if (uniform(0.0, 1.0) < 0.5) change = change + PERIOD;

      if (uniform(0.0, 1.0) < RESET_SHARE)
        fork
          new_input(change);
          pulse_reset();
        join
      else
        new_input(change);
    end

    repeat (26) @(posedge clk);

    if (checked < CONVERSIONS) fail($sformatf("only %0d conversions checked", checked));
    if (redundant < checked / 5) fail($sformatf("only %0d conversions with digits off the ideal ones", redundant));
    if (timeouts < 20) fail($sformatf("only %0d conversions with a coarse timeout", timeouts));
    if (resets < 20) fail($sformatf("only %0d resets", resets));

    $display("conversions = %0d", checked);
    $display("redundant_conversions = %0d", redundant);
    $display("timeout_conversions = %0d", timeouts);
    $display("resets = %0d", resets);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
