// Hold switch and divider: a Thevenin source that parks vctrl at a preset.
`timescale 1fs/1fs

module kq_vhold_model (
  input  logic       hold,
  input  logic [1:0] p,             // p1 p0
  output real        conductance,   // S, zero when released
  output real        preset         // V
);

  real hold_r_ohm;
  real preset_v [0:2];              // low, middle, high

  initial begin
    hold_r_ohm = kq_params::scalar("hold_r_ohm");
    for (int k = 0; k < 3; k++) preset_v[k] = kq_params::element("preset_v", 3, k);
    assert (hold_r_ohm > 10.0 && hold_r_ohm < 1e6) else $fatal(1, "hold_r_ohm out of range: %g", hold_r_ohm);
    assert (preset_v[0] < preset_v[1] && preset_v[1] < preset_v[2])
      else $fatal(1, "preset_v must rise from low to high");
    conductance = 0.0;
    preset = preset_v[1];
  end

  always @(hold or p) begin
    if (hold === 1'b1) begin
      assert (!$isunknown(p) && p != 2'b11) else $fatal(1, "hold preset code %b is not a preset", p);
      case (p)
        2'b01: preset = preset_v[0];
        2'b10: preset = preset_v[2];
        default: preset = preset_v[1];
      endcase
      conductance = 1.0 / hold_r_ohm;
    end else begin
      if ($time > 0) assert (hold === 1'b0) else $fatal(1, "hold is unknown");
      conductance = 0.0;
    end
  end

endmodule
