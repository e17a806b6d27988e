// Charge pump: up and down currents from the gain code and the divide ratio.
`timescale 1fs/1fs

module kq_cp_model (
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
  real icp;
  real up_a;
  real dn_a;
  real both_a;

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
    assert (mismatch > -0.5 && mismatch < 0.5) else $fatal(1, "pump_mismatch out of range: %g", mismatch);
    assert (offset_s > -1e-9 && offset_s < 1e-9) else $fatal(1, "pump_offset_s out of range: %g", offset_s);
    current = 0.0;
  end

  // CURRENTS
  // pump_offset_s is the phase error at which the net charge a cycle is zero,
  // so aligned pulses carry the opposite charge, spread over the reset pulse.
  // It is scaled by the side that pulses alone at that error, so the model
  // locks at pump_offset_s. The overlap replaces the mismatch term because
  // the offset run already contains it.
  always @(enable or up or dn or n or gain) begin
    if (enable === 1'b1 && $time > 0) begin
      assert (!$isunknown(up) && !$isunknown(dn) && !$isunknown(n) && !$isunknown(gain))
        else $fatal(1, "pump input unknown: up %b dn %b n %b gain %b", up, dn, n, gain);
      assert (n != 2'b11) else $fatal(1, "pump N code 3 is not a ratio");
      icp = icp_table[n][gain];
      up_a = 2.0 * icp * (1.0 + mismatch) / (2.0 + mismatch);
      dn_a = 2.0 * icp / (2.0 + mismatch);
      both_a = -(offset_s > 0.0 ? up_a : dn_a) * offset_s / reset_s;
      case ({up, dn})
        2'b10: current = up_a;
        2'b01: current = -dn_a;
        2'b11: current = both_a;
        default: current = 0.0;
      endcase
    end else begin
      current = 0.0;
    end
  end

endmodule
