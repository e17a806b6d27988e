// Real-number model of kq_core with its digital interface.
`timescale 1fs/1fs

module kq_core_model #(
  parameter real FILTER_COARSE_S = 100e-12,   // filter step with the pump off
  parameter real FILTER_FINE_S = 10e-12       // filter step while it drives
) (
  input  logic       ref_clk,
  input  logic       bias_en,
  input  logic       pfd_en,
  input  logic       rstb,
  input  logic [1:0] n,          // n1 n0
  input  logic [3:0] band,       // b3..b0
  input  logic [3:0] gain,       // g3..g0
  input  logic       hold,
  input  logic [1:0] p,          // p1 p0
  input  logic [5:0] duty_i,
  input  logic [5:0] duty_q,
  input  logic [5:0] duty_ib,
  input  logic [5:0] duty_qb,
  input  logic [6:0] skew_i,
  input  logic [6:0] skew_q,
  input  logic [6:0] skew_ib,
  input  logic [6:0] skew_qb,
  input  logic [3:0] mon_sel,    // m3 m2 m1 m0
  input  logic       chop,
  input  logic       cclk,
  output logic       phi,
  output logic       phq,
  output logic       phib,
  output logic       phqb,
  output logic       fb,
  output logic       cmp,
  output real        vctrl
);

  logic ready;
  logic up, dn;
  logic clk, ci, cq, cib, cqb;
  real current, conductance, preset, vctrl_mean, horizon_s;
  int updates;

  // BIAS
  kq_bias_model bias (.en(bias_en), .ready(ready));

  // LOOP
  kq_pfd_model pfd (.en(pfd_en), .ref_clk(ref_clk), .fb(fb), .up(up), .dn(dn));
  kq_cp_model cp (.enable(ready), .up(up), .dn(dn), .n(n), .gain(gain), .current(current));
  kq_vhold_model vhold (.hold(hold), .p(p), .conductance(conductance), .preset(preset));
  kq_lf_model #(.COARSE_S(FILTER_COARSE_S), .FINE_S(FILTER_FINE_S)) lf (
    .current(current), .conductance(conductance), .preset(preset), .vctrl(vctrl), .vctrl_mean(vctrl_mean),
    .horizon_s(horizon_s), .updates(updates));

  // OSCILLATOR, CONVERTERS AND TAP
  kq_vco_model vco (.enable(ready), .band(band), .vctrl(vctrl), .vctrl_mean(vctrl_mean),
                    .horizon_s(horizon_s), .updates(updates), .clk(clk),
                    .ci(ci), .cq(cq), .cib(cib), .cqb(cqb));

  // DIVIDER
  kq_div_model div (.clk(clk), .rstb(rstb), .n(n), .fb(fb));

  // TRIMS AND SPINE
  kq_trim_model trim_i (.in(ci), .duty(duty_i), .skew(skew_i), .out(phi));
  kq_trim_model trim_q (.in(cq), .duty(duty_q), .skew(skew_q), .out(phq));
  kq_trim_model trim_ib (.in(cib), .duty(duty_ib), .skew(skew_ib), .out(phib));
  kq_trim_model trim_qb (.in(cqb), .duty(duty_qb), .skew(skew_qb), .out(phqb));

  // SKEW MONITOR
  kq_monitor_model monitor (.ref_clk(ref_clk), .phi(phi), .phq(phq), .phib(phib), .phqb(phqb),
                            .sel(mon_sel), .chop(chop), .cclk(cclk), .cmp(cmp));

endmodule
