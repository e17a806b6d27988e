// Ring oscillator with converters: band table in vctrl, exact phase, four phases.
`timescale 1fs/1fs

module kq_vco_model #(
  parameter bit QUADRATURE = 1   // 0 gives the divider clock alone and reads no phase figures
) (
  input  logic       enable,      // converter bias ready
  input  logic [3:0] band,
  input  real        vctrl,       // V at the filter's last step
  input  real        vctrl_mean,  // V, mean over that step
  input  real        horizon_s,   // time of the filter's next step
  input  int         updates,
  output logic       clk,         // I's tap, the divider clock
  output logic       ci,
  output logic       cq,
  output logic       cib,
  output logic       cqb
);

  localparam int MAX_POINTS = 64;

  int points;
  real vctrl_points [0:MAX_POINTS-1];
  real band_freq [0:15][0:MAX_POINTS-1];

  // EDGE PLAN
  int edges;
  real edge_phase [0:7];    // cycles from I's rising edge, 0 to 1
  int edge_signal [0:7];    // 0 I, 1 Q, 2 Ib, 3 Qb
  logic edge_level [0:7];

  // PHASE STATE
  real theta = 0.0;         // cycles since start
  real t_update = 0.0;
  real f_now = 0.0;
  longint cycle = 0;
  int next_edge = 0;
  logic [3:0] band_used = 4'd0;
  bit running = 0;

  function automatic real now_s();
    return $realtime * 1e-15;
  endfunction

  // TUNING CURVE
  // Linear in vctrl between the table points, held at the last point above the
  // window and at the vss point (the first, at 0 V) below it.
  function automatic real frequency(logic [3:0] b, real v);
    if (v <= vctrl_points[0]) return band_freq[b][0];
    for (int k = 1; k < points; k++)
      if (v <= vctrl_points[k])
        return band_freq[b][k-1] + (band_freq[b][k] - band_freq[b][k-1])
               * (v - vctrl_points[k-1]) / (vctrl_points[k] - vctrl_points[k-1]);
    return band_freq[b][points-1];
  endfunction

  function automatic real wrap(real x);
    return x - $floor(x);
  endfunction

  initial begin
    real offset_deg [0:3];
    real duty_pct [0:3];
    real skew_error_deg, duty_error_pct;
    real rise;

    skew_error_deg = 0.0;
    duty_error_pct = 0.0;

    // TABLES
    points = kq_params::size("vctrl_points_v");
    assert (points >= 2 && points <= MAX_POINTS) else $fatal(1, "vctrl_points_v needs 2 to %0d values", MAX_POINTS);
    for (int k = 0; k < points; k++) vctrl_points[k] = kq_params::item("vctrl_points_v", k);
    assert (vctrl_points[0] == 0.0) else $fatal(1, "vctrl_points_v must start with the vss point 0.0");
    for (int k = 1; k < points; k++)
      assert (vctrl_points[k] > vctrl_points[k-1]) else $fatal(1, "vctrl_points_v must rise");
    for (int b = 0; b < 16; b++)
      for (int k = 0; k < points; k++) begin
        band_freq[b][k] = kq_params::element($sformatf("band_freq_hz_%0d", b), points, k);
        assert (band_freq[b][k] > 1e6 && band_freq[b][k] < 10e9)
          else $fatal(1, "band_freq_hz_%0d value %0d out of range: %g", b, k, band_freq[b][k]);
      end

    // PHASES
    if (QUADRATURE) begin
      for (int j = 0; j < 4; j++) begin
        offset_deg[j] = kq_params::element("phase_offset_deg", 4, j);
        duty_pct[j] = kq_params::element("duty_untrimmed_pct", 4, j);
      end
      void'($value$plusargs("skew_error_deg=%f", skew_error_deg));
      void'($value$plusargs("duty_error_pct=%f", duty_error_pct));
      offset_deg[1] += skew_error_deg;
      duty_pct[0] += duty_error_pct;
      edges = 8;
      for (int j = 0; j < 4; j++) begin
        assert (duty_pct[j] > 20.0 && duty_pct[j] < 80.0) else $fatal(1, "duty of phase %0d out of range: %g", j, duty_pct[j]);
        rise = wrap((90.0 * j + offset_deg[j]) / 360.0);
        edge_phase[2*j] = rise;
        edge_signal[2*j] = j;
        edge_level[2*j] = 1'b1;
        edge_phase[2*j+1] = wrap(rise + duty_pct[j] / 100.0);
        edge_signal[2*j+1] = j;
        edge_level[2*j+1] = 1'b0;
      end
    end else begin
      edges = 2;
      edge_phase[0] = 0.0;
      edge_signal[0] = 0;
      edge_level[0] = 1'b1;
      edge_phase[1] = 0.5;
      edge_signal[1] = 0;
      edge_level[1] = 1'b0;
    end

    // edges in order of phase within a cycle
    for (int i = 0; i < edges; i++)
      for (int k = 0; k < edges - 1 - i; k++)
        if (edge_phase[k] > edge_phase[k+1]) begin
          rise = edge_phase[k]; edge_phase[k] = edge_phase[k+1]; edge_phase[k+1] = rise;
          {edge_signal[k], edge_signal[k+1]} = {edge_signal[k+1], edge_signal[k]};
          {edge_level[k], edge_level[k+1]} = {edge_level[k+1], edge_level[k]};
        end

    {clk, ci, cq, cib, cqb} = 5'b0;
  end

  // EDGE OUTPUT
  task automatic emit(input int signal, input logic level, input real delay_s);
    logic value;
    value = level & (enable === 1'b1);
    case (signal)
      0: begin ci <= #(delay_s * 1e15) value; clk <= #(delay_s * 1e15) value; end
      1: cq <= #(delay_s * 1e15) value;
      2: cib <= #(delay_s * 1e15) value;
      default: cqb <= #(delay_s * 1e15) value;
    endcase
  endtask

  // Every edge before the filter's next step is placed now from the phase and
  // frequency at this step. Later edges wait for that step.
  task automatic schedule(input real horizon);
    real target, t_edge;
    forever begin
      target = cycle + edge_phase[next_edge];
      t_edge = t_update + (target - theta) / f_now;
      if (t_edge >= horizon) break;
      emit(edge_signal[next_edge], edge_level[next_edge], t_edge > now_s() ? t_edge - now_s() : 0.0);
      next_edge++;
      if (next_edge == edges) begin
        next_edge = 0;
        cycle++;
      end
    end
  endtask

  // PHASE INTEGRATION
  // The filter's mean over its step gives the exact phase advance while the
  // curve stays on one straight segment.
  always @(updates) begin
    real dt;
    assert (vctrl == vctrl && vctrl_mean == vctrl_mean) else $fatal(1, "vctrl is not a number");
    if (enable === 1'b1) assert (!$isunknown(band)) else $fatal(1, "band code is unknown with the bias on");
    dt = now_s() - t_update;
    if (running && dt > 0.0) theta += frequency(band_used, vctrl_mean) * dt;
    t_update = now_s();
    if (!$isunknown(band)) band_used = band;
    f_now = frequency(band_used, vctrl);
    running = 1;
    schedule(horizon_s);
  end

  always @(band) begin
    if (running && !$isunknown(band)) begin
      theta += frequency(band_used, vctrl) * (now_s() - t_update);
      t_update = now_s();
      band_used = band;
      f_now = frequency(band_used, vctrl);
    end
  end

  always @(negedge enable) {clk, ci, cq, cib, cqb} = 5'b0;

endmodule
