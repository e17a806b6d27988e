// Tri-state phase-frequency detector with a delayed reset.
`timescale 1fs/1fs

module kq_pfd_model (
  input  logic en,
  input  logic ref_clk,
  input  logic fb,
  output logic up,
  output logic dn
);

  real reset_s;
  real delay_s;
  logic up_state = 1'b0;
  logic dn_state = 1'b0;
  logic resetting = 1'b0;

  initial begin
    reset_s = kq_params::scalar("pfd_reset_s");
    delay_s = kq_params::scalar("pfd_delay_s");
    assert (reset_s > 0.0 && reset_s < 2e-9) else $fatal(1, "pfd_reset_s out of range: %g", reset_s);
    assert (delay_s >= 0.0 && delay_s < 2e-9) else $fatal(1, "pfd_delay_s out of range: %g", delay_s);
    up = 1'b0;
    dn = 1'b0;
  end

  // INPUT CHECKS
  always @(en)
    if ($time > 0) assert (!$isunknown(en)) else $fatal(1, "pfd en is unknown");

  // STATE FLOPS
  // An edge that arrives while the reset pulse is on is lost, as in the TSPC flops.
  always @(posedge ref_clk)
    if (en === 1'b1 && !resetting) up_state = 1'b1;

  always @(posedge fb)
    if (en === 1'b1 && !resetting) dn_state = 1'b1;

  always @(negedge en) begin
    up_state = 1'b0;
    dn_state = 1'b0;
  end

  // RESET PULSE
  always @(posedge (up_state & dn_state)) begin
    resetting = 1'b1;
    #(reset_s * 1e15);
    up_state = 1'b0;
    dn_state = 1'b0;
    resetting = 1'b0;
  end

  // OUTPUT DELAY
  always @(posedge up_state) up <= #(delay_s * 1e15) 1'b1;
  always @(negedge up_state) up <= #(delay_s * 1e15) 1'b0;
  always @(posedge dn_state) dn <= #(delay_s * 1e15) 1'b1;
  always @(negedge dn_state) dn <= #(delay_s * 1e15) 1'b0;

endmodule
