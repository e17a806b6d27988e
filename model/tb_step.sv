// Loop response to a reference phase step from preset codes, with no control logic.
`timescale 1fs/1fs

module tb_step;

  // SETTINGS
  int n_select = 8;
  int band = 0;
  int gain = 0;
  real vctrl0 = 0.9;
  real freq_offset = 0.0;
  real step_s = 0.2e-9;
  int cycles = 100;

  // LOOP
  logic ref_clk = 1'b0;
  logic pfd_en = 1'b0;
  logic up, dn, clk, fb;
  logic ci, cq, cib, cqb;
  real current, conductance, preset, vctrl, vctrl_mean, horizon_s;
  int updates;
  logic [1:0] n_code;
  logic [3:0] band_code;
  logic [3:0] gain_code;

  kq_pfd_model pfd (.en(pfd_en), .ref_clk(ref_clk), .fb(fb), .up(up), .dn(dn));
  kq_cp_model cp (.enable(1'b1), .up(up), .dn(dn), .n(n_code), .gain(gain_code), .current(current));
  kq_vhold_model vhold (.hold(1'b0), .p(2'b00), .conductance(conductance), .preset(preset));
  kq_lf_model lf (.current(current), .conductance(conductance), .preset(preset), .vctrl(vctrl),
                  .vctrl_mean(vctrl_mean), .horizon_s(horizon_s), .updates(updates));
  kq_vco_model #(.QUADRATURE(0)) vco (.enable(1'b1), .band(band_code), .vctrl(vctrl), .vctrl_mean(vctrl_mean),
                                      .horizon_s(horizon_s), .updates(updates), .clk(clk),
                                      .ci(ci), .cq(cq), .cib(cib), .cqb(cqb));
  kq_div_model div (.clk(clk), .rstb(1'b1), .n(n_code), .fb(fb));

  // REFERENCE
  real t_ref0_s;
  real period_s;
  int printed = 0;

  initial begin
    void'($value$plusargs("n=%d", n_select));
    void'($value$plusargs("band=%d", band));
    void'($value$plusargs("gain=%d", gain));
    void'($value$plusargs("vctrl0=%f", vctrl0));
    void'($value$plusargs("freq_offset=%f", freq_offset));
    void'($value$plusargs("step_s=%f", step_s));
    void'($value$plusargs("cycles=%d", cycles));
    assert (n_select >= 6 && n_select <= 8) else $fatal(1, "+n must be 6, 7 or 8");
    assert (band >= 0 && band <= 15) else $fatal(1, "+band must be 0 to 15");
    assert (gain >= 0 && gain <= 15) else $fatal(1, "+gain must be 0 to 15");
    assert (vctrl0 > 0.0 && vctrl0 < kq_params::scalar("vdd_v")) else $fatal(1, "+vctrl0 out of range");
    assert (freq_offset > -0.05 && freq_offset < 0.05) else $fatal(1, "+freq_offset beyond 5 %%");
    assert (cycles > 0 && cycles <= 100000) else $fatal(1, "+cycles out of range");
    n_code = n_select - 6;
    band_code = band;
    gain_code = gain;
    lf.set_state(vctrl0, vctrl0);
  end

  // The ring runs open loop at vctrl0 until the second fb edge gives its period.
  // The first reference edge then leads the next fb edge by the step, the
  // reference runs (1 + offset) times slower than the ring, and the PFD is
  // enabled between the two.
  initial begin
    real t_first, t_second, fb_period;
    @(posedge fb);
    t_first = $realtime * 1e-15;
    @(posedge fb);
    t_second = $realtime * 1e-15;
    fb_period = t_second - t_first;
    assert (fb_period > 1e-9 && fb_period < 100e-9) else $fatal(1, "fb period out of range: %g s", fb_period);
    period_s = fb_period * (1.0 + freq_offset);
    t_ref0_s = t_second + fb_period - step_s;
    #((t_ref0_s - t_second) * 0.5e15);
    pfd_en = 1'b1;
    for (longint k = 0; ; k++) begin
      #((t_ref0_s + k * period_s) * 1e15 - $realtime);
      ref_clk = 1'b1;
      #((t_ref0_s + (k + 0.5) * period_s) * 1e15 - $realtime);
      ref_clk = 1'b0;
    end
  end

  // PHASE ERROR
  // Each fb edge is paired with the nearest reference edge.
  always @(posedge fb) begin
    real t_fb, error;
    longint k;
    if (pfd_en) begin
      t_fb = $realtime * 1e-15;
      k = longint'((t_fb - t_ref0_s) / period_s);
      error = t_fb - (t_ref0_s + k * period_s);
      if (error > period_s / 2.0) begin
        k++;
        error -= period_s;
      end
      $display("%.6e %.6e", k * period_s, error);
      printed++;
      if (printed == cycles) $finish(0);
    end
  end

endmodule
