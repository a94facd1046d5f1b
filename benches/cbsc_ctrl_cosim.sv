`timescale 1ns / 1ps

// Wrapper that ngspice's d_cosim runs: one input vector, one output vector, and a log of every code.
module cbsc_ctrl_cosim (
    input  logic [4:0]  din,
    output logic [18:0] dout
);

  logic [4:0] level;
  logic [9:0] code;
  logic       valid;
  integer     log_file;

  // An input between the bridge thresholds arrives as x; taking it as 0 keeps a slow edge from
  // counting as two (0 to x, then x to 1).
  always_comb
    for (int k = 0; k < 5; k++) level[k] = (din[k] === 1'b1);

  cbsc_ctrl controller (
      .clk      (level[0]),
      .rst_n    (level[1]),
      .hi       (level[2]),
      .lo       (level[3]),
      .status   (level[4]),
      .track    (dout[0]),
      .xfer_a   (dout[1]),
      .xfer_b   (dout[2]),
      .refp     (dout[3]),
      .refn     (dout[4]),
      .sel_in   (dout[5]),
      .strobe_in(dout[6]),
      .cmp_on   (dout[18]),
      .code     (code),
      .valid    (valid)
  );

  assign dout[16:7] = code;
  assign dout[17]   = valid;

  // Code log, read by the benches' scripts
  initial log_file = $fopen("codes.log", "w");

  always @(posedge valid) begin
    $fdisplay(log_file, "code %0d %0d", $time, code);
    $fflush(log_file);
  end

  // Digit trace for debugging a conversion
  always @(posedge level[0]) begin
    $fdisplay(log_file, "edge %0d count %0d hi %0b lo %0b status %0b refp %0b refn %0b",
              $time, controller.count, level[2], level[3], controller.status_seen, dout[3], dout[4]);
  end

endmodule
