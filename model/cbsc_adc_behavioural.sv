`timescale 1ns / 1ps

// Real-valued stand-in for the analog macro cbsc_stage, for SoC simulation with the controller RTL.
// Pair A takes vin when track falls. Each transfer (xfer_a: A into B, xfer_b: B into A) forms
// vcm + GAIN (v - vcm) - (GAIN - 1) (vref - vcm) with the summing node at vth less the fine overshoot,
// holds it on the load pair at S and strobes the bit comparators on it. A target above the coarse ramp's ceiling keeps status high to the end of the
// phase and is held at the ceiling, and a target below avss ends the transfer at the preset level.
module cbsc_stage #(
    parameter real GAIN             = 2.0,
    parameter real OFFSET_V         = 0.0,
    parameter real OVERSHOOT_V      = 0.004,
    parameter real HI_OFFSET_V      = 0.0,
    parameter real LO_OFFSET_V      = 0.0,
    parameter real COARSE_CEILING_V = 1.45,
    parameter real COARSE_V_PER_NS  = 0.010,
    parameter real PRESET_NS        = 40.0,
    parameter real EDGE_TO_S_NS     = 480.0,
    parameter real STROBE_NS        = 1.0
) (
    input  real  avdd,
    input  real  avss,
    input  real  vin,
    input  real  vrefp,
    input  real  vrefn,
    input  real  vcm,
    input  real  vth,
    input  real  vrp,
    input  real  vrn,
    input  real  ibias,
    input  logic track,
    input  logic xfer_a,
    input  logic xfer_b,
    input  logic refp,
    input  logic refn,
    input  logic sel_in,
    input  logic strobe_in,
    input  logic cmp_on,
    output logic hi,
    output logic lo,
    output logic status
);

  real  pair_a = 0.0;
  real  pair_b = 0.0;
  real  vout   = 0.0;
  logic hi_state     = 1'b0;
  logic lo_state     = 1'b0;
  logic status_state = 1'b0;
  logic powered;

  // Supply and bias
  // An unpowered or unbiased macro gives unknown outputs, so a missing connection shows in the SoC run.
  assign powered = (avdd - avss >= 1.62) && (avdd - avss <= 1.98) && (ibias > 0.0);

  assign hi     = powered ? hi_state : 1'bx;
  assign lo     = powered ? lo_state : 1'bx;
  assign status = powered ? status_state : 1'bx;

  // Bit comparators
  task automatic decide(input real level);
    hi_state = (level > vrp + HI_OFFSET_V);
    lo_state = (level < vrn + LO_OFFSET_V);
  endtask

  always @(posedge strobe_in)
    if (sel_in) decide(vin);

  // Sampling
  always @(negedge track) pair_a = vin;

  // Charge transfer
  task automatic transfer(input logic from_a);
    real source;
    real reference;
    real target;
    real coarse_ns;

    #(PRESET_NS);
    vout   = avss;
    source = from_a ? pair_a : pair_b;

    // The reference step weighs C2/C1, which is GAIN - 1 when the gain error comes from the ratio.
    if (refp && refn) begin
      $warning("cbsc_stage: refp and refn are both asserted");
      reference = vcm;
      hi_state  = 1'bx;
      lo_state  = 1'bx;
    end else begin
      reference = refp ? vrefp : (refn ? vrefn : vcm);
    end
    // The default overshoot cancels the bench's vth of vcm + 2 mV, as the threshold is chosen to do.
    target = vcm + GAIN * (source - vcm) - (GAIN - 1.0) * (reference - vcm)
           + GAIN * (vth - vcm) - OVERSHOOT_V + OFFSET_V;

    // Clipped low
    if (target <= avss) begin
      #(STROBE_NS);
      decide(vout);
      if (from_a) pair_b = vout;
      else        pair_a = vout;
      return;
    end

    // Coarse timeout
    if (target >= COARSE_CEILING_V) begin
      status_state = 1'b1;
      if (from_a) @(negedge xfer_a);
      else        @(negedge xfer_b);
      vout = COARSE_CEILING_V;
      if (from_a) pair_b = vout;
      else        pair_a = vout;
      status_state = 1'b0;
      return;
    end

    // Coarse ramp, fine return and S
    coarse_ns = (target - avss) / COARSE_V_PER_NS;
    status_state = 1'b1;
    #(coarse_ns);
    status_state = 1'b0;
    if (EDGE_TO_S_NS > PRESET_NS + coarse_ns) #(EDGE_TO_S_NS - PRESET_NS - coarse_ns);

    // S after the end of the phase leaves the load pair's value unknown.
    if ((from_a && !xfer_a) || (!from_a && !xfer_b)) begin
      $warning("cbsc_stage: S came after the end of the transfer phase");
      hi_state = 1'bx;
      lo_state = 1'bx;
      return;
    end

    vout = target;
    if (from_a) pair_b = vout;
    else        pair_a = vout;
    #(STROBE_NS);
    decide(vout);
  endtask

  always @(posedge xfer_a) transfer(1'b1);
  always @(posedge xfer_b) transfer(1'b0);

endmodule

// The controller RTL and the macro model, with the bench's references as parameters.
module cbsc_adc_behavioural #(
    parameter real GAIN             = 2.0,
    parameter real OFFSET_V         = 0.0,
    parameter real OVERSHOOT_V      = 0.004,
    parameter real HI_OFFSET_V      = 0.0,
    parameter real LO_OFFSET_V      = 0.0,
    parameter real COARSE_CEILING_V = 1.45,
    parameter real EDGE_TO_S_NS     = 480.0,
    parameter real AVDD_V           = 1.8,
    parameter real VREFP_V          = 1.4,
    parameter real VREFN_V          = 0.4,
    parameter real VCM_V            = 0.9,
    parameter real VTH_V            = 0.902,
    parameter real VRP_V            = 1.025,
    parameter real VRN_V            = 0.775,
    parameter real IBIAS_A          = 2.0e-6
) (
    input  real        vin,
    input  logic       clk,
    input  logic       rst_n,
    output logic [9:0] code,
    output logic       valid
);

  logic track, xfer_a, xfer_b, refp, refn, sel_in, strobe_in, cmp_on;
  logic hi, lo, status;

  cbsc_ctrl controller (
      .clk      (clk),
      .rst_n    (rst_n),
      .hi       (hi),
      .lo       (lo),
      .status   (status),
      .track    (track),
      .xfer_a   (xfer_a),
      .xfer_b   (xfer_b),
      .refp     (refp),
      .refn     (refn),
      .sel_in   (sel_in),
      .strobe_in(strobe_in),
      .cmp_on   (cmp_on),
      .code     (code),
      .valid    (valid)
  );

  cbsc_stage #(
      .GAIN            (GAIN),
      .OFFSET_V        (OFFSET_V),
      .OVERSHOOT_V     (OVERSHOOT_V),
      .HI_OFFSET_V     (HI_OFFSET_V),
      .LO_OFFSET_V     (LO_OFFSET_V),
      .COARSE_CEILING_V(COARSE_CEILING_V),
      .EDGE_TO_S_NS    (EDGE_TO_S_NS)
  ) stage (
      .avdd     (AVDD_V),
      .avss     (0.0),
      .vin      (vin),
      .vrefp    (VREFP_V),
      .vrefn    (VREFN_V),
      .vcm      (VCM_V),
      .vth      (VTH_V),
      .vrp      (VRP_V),
      .vrn      (VRN_V),
      .ibias    (IBIAS_A),
      .track    (track),
      .xfer_a   (xfer_a),
      .xfer_b   (xfer_b),
      .refp     (refp),
      .refn     (refn),
      .sel_in   (sel_in),
      .strobe_in(strobe_in),
      .cmp_on   (cmp_on),
      .hi       (hi),
      .lo       (lo),
      .status   (status)
  );

endmodule
