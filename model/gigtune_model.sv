// Real-number model of the gigtune macro: the tuning law, the detector, the trimmed comparator and the control logic itself.
// The production trim shifts the replica's REF, through IREF, to where the comparator flips at the
// trip power at 2.0 V and 27 C, so the comparator's offset is trimmed out and only its noise is left.
// REF then follows the store as the replica does. DET follows a code step with the hold node's time
// constant, and the comparator decides on every falling CLK32 edge with a fresh noise draw.

`timescale 1ns / 1ps

module gigtune_model #(
    // trim: the trip, and the detector's law and the replica's REF at 2.0 V and 27 C
    parameter real TRIP_DBM = 11.345,
    parameter real TRIM_DET_ZERO = 0.178,
    parameter real TRIM_DET_GAIN = 0.110,
    parameter real TRIM_REF = 0.40,

    // detector hold node and comparator
    parameter real DET_TAU_NS = 10.0,
    parameter real CMP_OFFSET = 0.0,  // DET - REF where the comparator flips
    parameter real CMP_NOISE = 150e-6,
    parameter int  SEED = 1
) (
    input  logic       clk32,
    input  logic       pd,
    input  real        vstore,
    output logic [2:0] en,
    output logic       cmp,
    output real        pout_dbm,
    output real        det,
    output real        istore
);

  localparam real NoOutputDbm = -99.0;
  localparam real NoiseScale = 1.0e6;

  real pout_w;
  real vpri;
  real supply_current;
  real det_settled;
  real trim_shift;
  real ref_volts;
  real det_from;
  real det_to;
  realtime step_time;
  int noise_seed = SEED;

  gigtune_law law (
      .code(en),
      .vdd(vstore),
      .pout_w(pout_w),
      .vpri(vpri),
      .istore(supply_current),
      .det(det_settled)
  );

  gigtune_pcl logic_block (
      .clk32(clk32),
      .pd(pd),
      .cmp(cmp),
      .en(en)
  );

  // production trim
  initial trim_shift = TRIM_DET_ZERO + TRIM_DET_GAIN * law.swing(1e-3 * 10.0 ** (TRIP_DBM / 10.0)) - TRIM_REF - CMP_OFFSET;

  // output and store current
  always @* begin
    pout_dbm = pd ? NoOutputDbm : 10.0 * $log10(pout_w / 1e-3);
    istore = pd ? 0.0 : supply_current;
  end

  // detector hold node
  // DET moves from where it was at a code step towards the new code's settled value. The falling
  // edges, which come only between code steps, record that settled value for the next step.
  function automatic real hold_node(input realtime now);
    return det_to + (det_from - det_to) * $exp(-(now - step_time) / DET_TAU_NS);
  endfunction

  initial begin
    det_from = 0.0;
    det_to = 0.0;
    step_time = 0.0;
    det = 0.0;
  end

  always @(en or pd) begin
    det_from = pd ? 0.0 : hold_node($realtime);
    step_time = $realtime;
  end

  // comparator: 1 when DET reads below REF
  function automatic real gaussian();
    return $dist_normal(noise_seed, 0, int'(NoiseScale)) / NoiseScale;
  endfunction

  always @(negedge clk32 or posedge pd) begin
    if (pd) begin
      cmp <= 1'b0;
      det_to = 0.0;
      det = 0.0;
    end else begin
      det_to = det_settled;
      det = hold_node($realtime);
      ref_volts = law.reference(vstore) + trim_shift;
      cmp <= ref_volts + CMP_OFFSET + CMP_NOISE * gaussian() - det > 0.0;
    end
  end

endmodule
