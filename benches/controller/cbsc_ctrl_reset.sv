`timescale 1ns / 1ps

// Reset test of cbsc_ctrl: unknown outputs after a reset from power-up and in every clock of a conversion
module cbsc_ctrl_reset;

  localparam real PERIOD  = 833.333;
  localparam int  CLOCKS  = 12;
  localparam int  COMBOS  = 8;
  localparam int  CASES   = CLOCKS * COMBOS * 2;
  localparam int  OUTPUTS = 19;
  localparam int  WATCHED = 14;

  logic clk = 1'b0;

  always #(PERIOD / 2) clk = ~clk;

  initial $timeformat(-9, 1, " ns", 0);

  int unknown_outputs = 0;
  int finished = 0;

  // One controller a case: the clock of the second reset, hi, lo and status, and the half of the clock
  for (genvar index = 0; index < CASES; index++) begin : cases
    localparam int  STATE    = index % CLOCKS;
    localparam int  COMBO    = (index / CLOCKS) % COMBOS;
    localparam real LATE     = (index / (CLOCKS * COMBOS)) ? 0.75 : 0.25;

    logic                 rst_n = 1'b1;
    logic                 hi = COMBO[2];
    logic                 lo = COMBO[1];
    logic                 status = COMBO[0];
    logic                 track, xfer_a, xfer_b, refp, refn, sel_in, strobe_in, cmp_on, valid;
    logic [9:0]           code;
    logic                 watching = 1'b0;
    logic [OUTPUTS - 1:0] unknown = '0;

    cbsc_ctrl controller (.*);

    wire [OUTPUTS - 1:0] outputs = {track, xfer_a, xfer_b, refp, refn, sel_in, strobe_in, cmp_on, valid, code};

    // Every output bit that is ever x or z from the first reset on counts once
    always @(clk or rst_n) begin
      #1;
      if (watching)
        for (int bit_index = 0; bit_index < OUTPUTS; bit_index++)
          if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) unknown[bit_index] = 1'b1;
    end

    initial begin
      // Reset from power-up, with every register unknown
      #(1.2 * PERIOD);
      rst_n    = 1'b0;
      watching = 1'b1;
      #(1.05 * PERIOD);
      rst_n = 1'b1;

      // Into the second conversion, then a reset in the chosen clock, held past one edge
      repeat (CLOCKS + STATE + 1) @(posedge clk);
      #(LATE * PERIOD);
      rst_n = 1'b0;
      #(1.5 * PERIOD);
      rst_n = 1'b1;

      repeat (WATCHED) @(posedge clk);
      #(0.5 * PERIOD);
      watching = 1'b0;

      if (unknown != '0)
        $display("case %0d: reset in clock %0d (%0s half), hi %b lo %b status %b, unknown outputs %b",
                 index, STATE, LATE > 0.5 ? "low" : "high", hi, lo, status, unknown);
      unknown_outputs += $countones(unknown);
      finished++;
    end
  end

  initial begin
    wait (finished == CASES);
    $display("cases = %0d", finished);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
