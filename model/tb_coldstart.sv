// Cold start of the core model with the control logic, from reset to lock and calibration.
`timescale 1fs/1fs

module tb_coldstart;

  // SETTINGS
  int n_select = 8;
  real limit_s = 100e-6;
  real ref_period_s;

  // CLOCK AND RESET
  logic ref_clk = 1'b0;
  logic rst_n = 1'b1;

  initial begin
    void'($value$plusargs("n=%d", n_select));
    void'($value$plusargs("limit_s=%f", limit_s));
    assert (n_select >= 6 && n_select <= 8) else $fatal(1, "+n must be 6, 7 or 8");
    assert (limit_s > 1e-6 && limit_s <= 1e-3) else $fatal(1, "+limit_s out of range");
    ref_period_s = 1.0 / kq_params::scalar("fref_hz");
    forever begin
      #(ref_period_s * 0.5e15);
      ref_clk = ~ref_clk;
    end
  end

  // LOGIC AND CORE
  logic fb, cmp, phi, phq, phib, phqb;
  real  vctrl;

  `include "kq_ctrl_dut.svh"

  kq_core_model core (
    .ref_clk(ref_clk), .bias_en(bias_en), .pfd_en(pfd_en), .rstb(div_rstb), .n(nsel), .band(band),
    .gain(gain), .hold(hold), .p(preset), .duty_i(duty_i), .duty_q(duty_q), .duty_ib(duty_ib),
    .duty_qb(duty_qb), .skew_i(skew_i), .skew_q(skew_q), .skew_ib(skew_ib), .skew_qb(skew_qb),
    .mon_sel(mon_sel), .chop(chop), .cclk(cmp_clk), .phi(phi), .phq(phq), .phib(phib), .phqb(phqb),
    .fb(fb), .cmp(cmp), .vctrl(vctrl));

  // PHASE EDGES
  real rise_s [0:3];
  real high_s [0:3];

  always @(posedge phi) rise_s[0] = $realtime * 1e-15;
  always @(posedge phq) rise_s[1] = $realtime * 1e-15;
  always @(posedge phib) rise_s[2] = $realtime * 1e-15;
  always @(posedge phqb) rise_s[3] = $realtime * 1e-15;
  always @(negedge phi) high_s[0] = $realtime * 1e-15 - rise_s[0];
  always @(negedge phq) high_s[1] = $realtime * 1e-15 - rise_s[1];
  always @(negedge phib) high_s[2] = $realtime * 1e-15 - rise_s[2];
  always @(negedge phqb) high_s[3] = $realtime * 1e-15 - rise_s[3];

  // SEQUENCE
  // Spacing and duty are averaged over 64 output cycles once lock and
  // calibration are both done, each cycle sampled at I's rising edge.
  initial begin
    real start_s, settle_s, period_s, t_last, spacing [0:3], duty [0:3];
    bit settled;

    // Reset is asserted by an edge, because an initial value raises no event.
    #1 rst_n = 1'b0;
    #(3 * ref_period_s * 1e15);
    @(negedge ref_clk);
    rst_n = 1'b1;
    start_s = $realtime * 1e-15;
    @(negedge ref_clk);
    reg_addr = 4'd0;
    reg_wdata = 16'h0010 | 16'(n_select - 6);
    reg_we = 1'b1;
    @(negedge ref_clk);
    reg_we = 1'b0;

    settled = 0;
    while ($realtime * 1e-15 - start_s < limit_s) begin
      @(posedge ref_clk);
      if (locked === 1'b1 && cal_done === 1'b1) begin
        settled = 1;
        break;
      end
    end
    settle_s = $realtime * 1e-15 - start_s;

    for (int k = 0; k < 4; k++) begin
      spacing[k] = 0.0;
      duty[k] = 0.0;
    end
    @(posedge phi);
    t_last = $realtime * 1e-15;
    for (int cycle = 0; cycle < 64; cycle++) begin
      #(1);
      @(posedge phi);
      period_s = $realtime * 1e-15 - t_last;
      t_last = $realtime * 1e-15;
      for (int k = 0; k < 4; k++) begin
        real gap;
        gap = rise_s[(k + 1) % 4] - rise_s[k];
        gap = gap - period_s * $floor(gap / period_s);
        spacing[k] += gap / period_s * 360.0 / 64.0;
        duty[k] += high_s[k] / period_s * 100.0 / 64.0;
      end
    end

    $display("settled = %0d", settled);
    $display("settle_s = %.6e", settle_s);
    for (int k = 0; k < 4; k++) $display("spacing_deg = %.4f", spacing[k]);
    for (int k = 0; k < 4; k++) $display("duty_pct = %.4f", duty[k]);
    $display("band = %0d", band);
    $display("gain = %0d", gain);
    $display("locked = %0d", locked === 1'b1);
    $display("cal_done = %0d", cal_done === 1'b1);
    $display("cal_fail = %0d", cal_fail === 1'b1);
    $finish(0);
  end

endmodule
