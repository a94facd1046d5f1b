`timescale 1ns / 1ps

// Conversion controller of the cyclic converter. A twelve-clock counter sets the pair roles (A tracks in
// clocks 0 and 1, transfer k runs in clock k + 2 on pair A for odd k and pair B for even k), registers
// one redundant digit at the edge that starts each transfer and picks the reference of that transfer from
// it. The tenth digit is registered at the edge that starts the next conversion, which also presents the
// corrected code D >> 1 with D = 1024 + sum(dk * 2^(10-k)). cmp_on lets the threshold comparator sleep in
// clock 0 of every conversion after the first, while pair A tracks.
module cbsc_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       hi,
    input  logic       lo,
    input  logic       status,
    output logic       track,
    output logic       xfer_a,
    output logic       xfer_b,
    output logic       refp,
    output logic       refn,
    output logic       sel_in,
    output logic       strobe_in,
    output logic       cmp_on,
    output logic [9:0] code,
    output logic       valid
);

  localparam int LAST = 11;

  logic [3:0] count;
  logic [3:0] next;
  logic       status_seen;
  logic       strobe_half;
  logic       primed;
  logic signed [12:0] sum;
  logic [1:0] digit;

  assign next = (count == LAST) ? 4'd0 : count + 4'd1;

  // Digit from the bit comparators, +1 when the coarse ramp timed out. Two bits: 01 is +1, 11 is -1.
  always_comb begin
    if ((status_seen && count >= 4'd3) || hi) digit = 2'b01;
    else if (lo)                               digit = 2'b11;
    else                                       digit = 2'b00;
  end

  // Weight of the digit registered at this edge: digit k enters at the edge into clock k + 2
  function automatic logic signed [12:0] weighted(input logic [1:0] d, input logic [3:0] k);
    logic signed [12:0] w;
    w = 13'sd1 <<< (10 - k);
    case (d)
      2'b01:   weighted = w;
      2'b11:   weighted = -w;
      default: weighted = 13'sd0;
    endcase
  endfunction

  // Sequencer and digit registers
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count  <= 4'd11;
      track  <= 1'b0;
      xfer_a <= 1'b0;
      xfer_b <= 1'b0;
      refp   <= 1'b0;
      refn   <= 1'b0;
      sel_in <= 1'b1;
      cmp_on <= 1'b1;
      sum    <= 13'sd0;
      code   <= 10'd0;
      valid  <= 1'b0;
      primed <= 1'b0;
    end else begin
      count  <= next;
      track  <= (next <= 4'd1);
      xfer_a <= (next >= 4'd3) && next[0];
      xfer_b <= (next >= 4'd4) && !next[0];
      sel_in <= (next <= 4'd2);
      cmp_on <= !(next == 4'd0 && primed);
      refp   <= (next >= 4'd3) && (digit == 2'b01);
      refn   <= (next >= 4'd3) && (digit == 2'b11);
      valid  <= 1'b0;

      if (next == 4'd3) begin
        sum    <= 13'sd1024 + weighted(digit, 4'd1);
        primed <= 1'b1;
      end else if (next > 4'd3) begin
        sum <= sum + weighted(digit, next - 4'd2);
      end else if (next == 4'd0 && primed) begin
        code  <= 10'((sum + weighted(digit, 4'd10)) >>> 1);
        valid <= 1'b1;
      end
    end
  end

  // Coarse timeout and first-digit strobe, on the falling edge
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      status_seen <= 1'b0;
      strobe_half <= 1'b0;
    end else begin
      status_seen <= status && (count >= 4'd3);
      strobe_half <= (count == 4'd2);
    end
  end

  assign strobe_in = strobe_half && (count == 4'd2);

endmodule
