// Bias generator: ready a fixed settling time after enable.
`timescale 1fs/1fs

module kq_bias_model (
  input  logic en,
  output logic ready
);

  real settle_s;

  initial begin
    settle_s = kq_params::scalar("bias_settle_s");
    assert (settle_s > 0.0 && settle_s < 20e-6)
      else $fatal(1, "bias_settle_s out of range: %g", settle_s);
    ready = 1'b0;
  end

  always @(en) begin
    if (en === 1'b1)
      ready <= #(settle_s * 1e15) 1'b1;
    else
      ready = 1'b0;
  end

  // A pending ready from an enable pulse shorter than the settling time is cancelled.
  always @(posedge ready)
    if (en !== 1'b1) ready = 1'b0;

endmodule
