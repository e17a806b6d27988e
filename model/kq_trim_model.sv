// Duty and skew trims of one phase, as edge delays from their code tables.
`timescale 1fs/1fs

module kq_trim_model (
  input  logic       in,
  input  logic [5:0] duty,
  input  logic [6:0] skew,
  output logic       out
);

  // A transport delay cannot be negative, so every edge carries a common 500 ps
  // ahead of the table's shift. It moves all four phases alike, and it covers the
  // slow corner's skew range (-125 ps at code 0) with a duty shift on top.
  localparam real BASE_S = 500e-12;

  real duty_shift_pct [0:63];   // against code 32
  real skew_delay_s [0:127];    // against code 64
  real period_s = 0.0;
  real t_rise_s = -1.0;

  initial begin
    for (int code = 0; code < 64; code++) begin
      duty_shift_pct[code] = kq_params::element("duty_shift_pct", 64, code);
      // The duty trim spans about +-24 % at ss and -40 C, so only a duty outside 0 to 100 % is refused
      assert (duty_shift_pct[code] > -50.0 && duty_shift_pct[code] < 50.0)
        else $fatal(1, "duty_shift_pct code %0d out of range: %g", code, duty_shift_pct[code]);
    end
    for (int code = 0; code < 128; code++) begin
      skew_delay_s[code] = kq_params::element("skew_delay_s", 128, code);
      assert (skew_delay_s[code] > -BASE_S / 2.0 && skew_delay_s[code] < BASE_S / 2.0)
        else $fatal(1, "skew_delay_s code %0d out of range: %g", code, skew_delay_s[code]);
    end
    out = 1'b0;
  end

  function automatic real now_s();
    return $realtime * 1e-15;
  endfunction

  // EDGES
  // The duty shift is a share of the period, taken from the last two rising edges.
  always @(posedge in) begin
    assert (!$isunknown(skew)) else $fatal(1, "skew code is unknown");
    if (t_rise_s >= 0.0) period_s = now_s() - t_rise_s;
    t_rise_s = now_s();
    out <= #((BASE_S + skew_delay_s[skew]) * 1e15) 1'b1;
  end

  always @(negedge in) begin
    real shift_s;
    if ($time > 0) begin
      assert (!$isunknown(skew) && !$isunknown(duty)) else $fatal(1, "trim code is unknown");
      shift_s = duty_shift_pct[duty] / 100.0 * period_s;
      assert (BASE_S + skew_delay_s[skew] + shift_s > 0.0)
        else $fatal(1, "falling edge delay below zero: skew %0d, duty %0d", skew, duty);
      out <= #((BASE_S + skew_delay_s[skew] + shift_s) * 1e15) 1'b0;
    end
  end

endmodule
