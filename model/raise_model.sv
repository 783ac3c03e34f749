`timescale 1ns / 1ps

// defaults are the model bench's tt and slow fits in the clean-clone
// sign-off run (.ci/run) of commit 1313648
// CORNER is untyped because Icarus 13 stops on a string parameter compared
// with a literal of another length
module raise_model #(
  parameter CORNER = "tt",
  localparam bit SLOW = CORNER == "slow",

  // fast mode
  parameter real F_FAST   = 20e6,
  parameter real VOC_FAST = SLOW ? 5.1709 : 5.7599,
  parameter real RO_FAST  = SLOW ? 21.720e3 : 19.389e3,
  parameter real CO_FAST  = SLOW ? 31.196e-12 : 32.645e-12,
  parameter real K_FAST   = SLOW ? 4.8068 : 4.7961,
  parameter real IQ_FAST  = SLOW ? 113.69e-6 : 133.75e-6,

  // hold mode
  parameter real F_HOLD   = 2e6,
  parameter real VOC_HOLD = SLOW ? 5.0049 : 5.5972,
  parameter real RO_HOLD  = SLOW ? 168.23e3 : 152.73e3,
  parameter real CO_HOLD  = SLOW ? 34.330e-12 : 36.037e-12,
  parameter real K_HOLD   = SLOW ? 2.7673 : 2.7221,
  parameter real IQ_HOLD  = SLOW ? 18.567e-6 : 20.950e-6,

  // discharge stack, against the fast-mode output capacitance
  parameter real RD = SLOW ? 8.5553e3 : 4.5822e3,

  parameter real STEP_NS = 2.0
) (
  input  logic clk,
  input  logic run,
  input  logic full,
  input  logic dis,
  input  real  iload,
  output real  vout,
  output real  idd
);

  initial
    if (CORNER != "tt" && CORNER != "slow")
      $fatal(1, "raise_model: no parameter set for corner '%s' (tt or slow)", CORNER);

  // strength that full selects
  // an unknown full, as in the reset test, takes the fast set
  logic hold;
  real  f, voc, ro, co, k, iq;

  assign hold = full === 1'b0;

  assign f   = hold ? F_HOLD : F_FAST;
  assign voc = hold ? VOC_HOLD : VOC_FAST;
  assign ro  = hold ? RO_HOLD : RO_FAST;
  assign co  = hold ? CO_HOLD : CO_FAST;
  assign k   = hold ? K_HOLD : K_FAST;
  assign iq  = hold ? IQ_HOLD : IQ_FAST;

  initial begin
    vout = 0.0;
    idd = 0.0;
  end

  // pump: charge (voc - v) / (2 f ro) on each clk edge
  // v is the clock period's mean level, as in the fit, which sits a
  // quarter of the load's charge per period above vout just before an edge.
  // the switches block reverse current, so the pump never takes charge
  // back. idd takes k times the pump's output current, which equals the
  // load current once vout has settled, so start-up draws from the supply
  logic clk_last = 1'b0;
  real  level, ipump, pumped_at = -1.0e9;

  always @(clk) begin
    if ((clk === 1'b0 || clk === 1'b1) && clk !== clk_last) begin
      clk_last = clk;
      if (run === 1'b1 && dis === 1'b0) begin
        level = vout + iload / (4.0 * f * co);
        ipump = level < voc ? (voc - level) / ro : 0.0;
        vout = vout + ipump / (2.0 * f) / co;
        idd = k * ipump + iq;
        pumped_at = $realtime;
      end
    end
  end

  // load and discharge on a fixed step
  // the supply current falls to 0 once no edge has come for a clock period
  always #(STEP_NS) begin
    vout = vout - STEP_NS * 1e-9 * (iload + (dis === 1'b1 ? vout / RD : 0.0)) / co;
    if (vout < 0.0) vout = 0.0;
    if (($realtime - pumped_at) * 1e-9 > 1.0 / f) idd = 0.0;
  end

endmodule
