// Programmable divider by 6, 7 or 8 with a synchronous load.
`timescale 1fs/1fs

module kq_div_model (
  input  logic       clk,
  input  logic       rstb,
  input  logic [1:0] n,        // N - 6
  output logic       fb
);

  real delay_s;
  int count = 0;
  int ratio = 8;
  logic state = 1'b0;

  initial begin
    delay_s = kq_params::scalar("div_delay_s");
    assert (delay_s >= 0.0 && delay_s < 5e-9) else $fatal(1, "div_delay_s out of range: %g", delay_s);
    fb = 1'b0;
  end

  // COUNTER
  // The ratio is loaded at the end of each output cycle, so a new N never cuts one short.
  always @(posedge clk or negedge rstb) begin
    if (rstb !== 1'b1) begin
      count = 0;
      state = 1'b0;
      if (!$isunknown(n) && n != 2'b11) ratio = 6 + n;
    end else begin
      count++;
      if (count == ratio) begin
        assert (!$isunknown(n) && n != 2'b11) else $fatal(1, "divider N code %b is not a ratio", n);
        count = 0;
        ratio = 6 + n;
        state = 1'b1;
      end else if (count == ratio / 2) begin
        state = 1'b0;
      end
    end
  end

  // OUTPUT DELAY
  always @(posedge state) fb <= #(delay_s * 1e15) 1'b1;
  always @(negedge state) fb <= #(delay_s * 1e15) 1'b0;

endmodule
