// Charge pump: up and down currents from the gain code and the divide ratio.
`timescale 1fs/1fs

module kq_cp_model #(
  parameter real GAIN_SPAN_S = 20e-12   // widest phase error of the transfer run
) (
  input  logic       enable,   // bias ready
  input  logic       up,
  input  logic       dn,
  input  logic [1:0] n,
  input  logic [3:0] gain,
  output real        current   // A, positive into vctrl
);

  real icp_table [0:2][0:15];
  real mismatch;
  real offset_s;
  real reset_s;
  real gain_frac;
  real icp;
  real up_a;
  real dn_a;
  real both_a;
  real alone_since_s = 0.0;
  logic [1:0] last_sides = 2'b00;
  bit span_end = 1'b0;

  initial begin
    for (int code = 0; code < 16; code++) begin
      icp_table[0][code] = kq_params::element("icp_a_n6", 16, code);
      icp_table[1][code] = kq_params::element("icp_a_n7", 16, code);
      icp_table[2][code] = kq_params::element("icp_a_n8", 16, code);
      for (int ratio = 0; ratio < 3; ratio++)
        assert (icp_table[ratio][code] > 0.0 && icp_table[ratio][code] < 1e-3)
          else $fatal(1, "pump current for N code %0d, gain %0d out of range", ratio, code);
    end
    mismatch = kq_params::scalar("pump_mismatch");
    offset_s = kq_params::scalar("pump_offset_s");
    reset_s = kq_params::scalar("pfd_reset_s");
    gain_frac = kq_params::scalar("pump_gain");
    assert (mismatch > -0.5 && mismatch < 0.5) else $fatal(1, "pump_mismatch out of range: %g", mismatch);
    assert (offset_s > -1e-9 && offset_s < 1e-9) else $fatal(1, "pump_offset_s out of range: %g", offset_s);
    assert (gain_frac > 0.8 && gain_frac < 1.25) else $fatal(1, "pump_gain out of range: %g", gain_frac);
    current = 0.0;
  end

  function automatic real now_s();
    return $realtime * 1e-15;
  endfunction

  // Charge of a lone pulse over that side's static current, in s
  function automatic real alone_charge(input real width_s);
    real spanned;
    spanned = width_s < GAIN_SPAN_S ? width_s : GAIN_SPAN_S;
    return gain_frac * spanned + (width_s - spanned);
  endfunction

  // CURRENTS
  // A side that pulses alone carries pump_gain times its current for the
  // first GAIN_SPAN_S and its static current after that, as the transfer run
  // measures near lock and the loop's first large errors show. The end of
  // that span is an event of its own, so the current steps back on time.
  // pump_offset_s is the phase error at which the net charge a cycle is zero,
  // so aligned pulses carry the charge of a lone pulse of that width with the
  // opposite sign, spread over the reset pulse, and the model locks at
  // pump_offset_s. The overlap replaces the mismatch term because the offset
  // run already contains it.
  always @(enable or up or dn or n or gain or span_end) begin
    real scale;
    if ({up, dn} != last_sides && (up ^ dn) === 1'b1) begin
      alone_since_s = now_s();
      span_end <= #(GAIN_SPAN_S * 1e15) ~span_end;
    end
    last_sides = {up, dn};
    if (enable === 1'b1 && $time > 0) begin
      assert (!$isunknown(up) && !$isunknown(dn) && !$isunknown(n) && !$isunknown(gain))
        else $fatal(1, "pump input unknown: up %b dn %b n %b gain %b", up, dn, n, gain);
      assert (n != 2'b11) else $fatal(1, "pump N code 3 is not a ratio");
      icp = icp_table[n][gain];
      up_a = 2.0 * icp * (1.0 + mismatch) / (2.0 + mismatch);
      dn_a = 2.0 * icp / (2.0 + mismatch);
      both_a = -(offset_s > 0.0 ? up_a * alone_charge(offset_s) : -dn_a * alone_charge(-offset_s)) / reset_s;
      scale = (now_s() - alone_since_s < GAIN_SPAN_S - 1e-15) ? gain_frac : 1.0;
      case ({up, dn})
        2'b10: current = scale * up_a;
        2'b01: current = -scale * dn_a;
        2'b11: current = both_a;
        default: current = 0.0;
      endcase
    end else begin
      current = 0.0;
    end
  end

endmodule
