// Skew monitor: averaged XOR reading, chopped first-order legs and a clocked comparator.
`timescale 1fs/1fs

module kq_monitor_model (
  input  logic       ref_clk,   // the legs are updated once a reference cycle
  input  logic       phi,
  input  logic       phq,
  input  logic       phib,
  input  logic       phqb,
  input  logic [3:0] sel,       // m3 m2 m1 m0
  input  logic       chop,
  input  logic       cclk,
  output logic       cmp
);

  localparam real CLK_TO_OUT_S = 0.5e-9;   // comparator block bench, tt

  real vdd_v;
  real tau_s;
  real offset_v;
  real gain_v_per_deg;
  real gain_v_per_pct;
  real pair_error_deg [0:1][0:3];   // chop state, pair I-Q Q-Ib Ib-Qb Qb-I
  real duty_error_pct [0:1][0:3];   // chop state, phase I Q Ib Qb

  // EDGE TIMES
  real rise_s [0:3];
  real fall_s [0:3];
  real period_s = 0.0;
  int seen = 0;                     // rising and falling edges of all four phases, as bits

  // LEGS
  real legs_v = 0.0;                // fx - fxn
  real target_v = 0.0;
  real t_legs_s = 0.0;

  initial begin
    vdd_v = kq_params::scalar("vdd_v");
    tau_s = kq_params::scalar("leg_tau_s");
    offset_v = kq_params::scalar("comp_offset_v");
    gain_v_per_deg = kq_params::scalar("mon_gain_v_per_deg");
    gain_v_per_pct = kq_params::scalar("mon_gain_v_per_pct");
    for (int k = 0; k < 4; k++) begin
      pair_error_deg[0][k] = kq_params::element("mon_pair_error_deg_chop0", 4, k);
      pair_error_deg[1][k] = kq_params::element("mon_pair_error_deg_chop1", 4, k);
      duty_error_pct[0][k] = kq_params::element("mon_duty_error_pct_chop0", 4, k);
      duty_error_pct[1][k] = kq_params::element("mon_duty_error_pct_chop1", 4, k);
    end
    assert (tau_s > 1e-9 && tau_s < 1e-6) else $fatal(1, "leg_tau_s out of range: %g", tau_s);
    assert (gain_v_per_deg > 0.0 && gain_v_per_pct > 0.0) else $fatal(1, "monitor gains must be positive");
    assert (offset_v > -0.2 && offset_v < 0.2) else $fatal(1, "comp_offset_v out of range: %g", offset_v);
    target_v = -vdd_v;
    legs_v = -vdd_v;
    cmp = 1'b0;
  end

  function automatic real now_s();
    return $realtime * 1e-15;
  endfunction

  function automatic real wrap(real x);
    return x - period_s * $floor(x / period_s);
  endfunction

  function automatic real clamp(real v);
    return v > vdd_v ? vdd_v : (v < -vdd_v ? -vdd_v : v);
  endfunction

  // PHASE EDGES
  task automatic rise(input int k);
    if (k == 0 && (seen & 1) != 0) period_s = now_s() - rise_s[0];
    rise_s[k] = now_s();
    seen |= 1 << k;
  endtask

  task automatic fall(input int k);
    fall_s[k] = now_s();
    seen |= 16 << k;
  endtask

  always @(posedge phi) rise(0);
  always @(posedge phq) rise(1);
  always @(posedge phib) rise(2);
  always @(posedge phqb) rise(3);
  always @(negedge phi) if ($time > 0) fall(0);
  always @(negedge phq) if ($time > 0) fall(1);
  always @(negedge phib) if ($time > 0) fall(2);
  always @(negedge phqb) if ($time > 0) fall(3);

  // READING
  // A spacing pair reads the mean of its rising and falling spacings, because
  // the XOR averages both. The idle mux and stopped phases give XOR low, XNOR high.
  function automatic real reading_v();
    int k, b, state;
    real rising_deg, falling_deg, duty_pct, v;
    state = chop === 1'b1 ? 1 : 0;
    if (sel[3] !== 1'b0 || seen != 255 || period_s <= 0.0) begin
      v = -vdd_v;
    end else begin
      k = sel[1:0];
      if (sel[2] === 1'b0) begin
        b = (k + 1) % 4;
        rising_deg = wrap(rise_s[b] - rise_s[k]) / period_s * 360.0;
        falling_deg = wrap(fall_s[b] - fall_s[k]) / period_s * 360.0;
        v = clamp(gain_v_per_deg * ((rising_deg + falling_deg) / 2.0 + pair_error_deg[state][k] - 90.0));
      end else begin
        duty_pct = wrap(fall_s[k] - rise_s[k]) / period_s * 100.0;
        v = clamp(gain_v_per_pct * (duty_pct + duty_error_pct[state][k] - 50.0));
      end
    end
    return state == 1 ? -v : v;
  endfunction

  // LEGS
  // First order toward the reading held since the last update.
  task automatic settle_legs();
    legs_v = target_v + (legs_v - target_v) * $exp(-(now_s() - t_legs_s) / tau_s);
    t_legs_s = now_s();
  endtask

  always @(posedge ref_clk or sel or chop) begin
    if ($time > 0) begin
      assert (!$isunknown(sel) && !$isunknown(chop)) else $fatal(1, "monitor select or chop unknown");
      settle_legs();
      target_v = reading_v();
    end
  end

  // COMPARATOR
  // High when fx - fxn exceeds the offset, held until the next clock.
  always @(posedge cclk) begin
    if ($time > 0) begin
      settle_legs();
      cmp <= #(CLK_TO_OUT_S * 1e15) (legs_v > offset_v);
    end
  end

endmodule
