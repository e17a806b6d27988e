// Loop filter R-C-C3 with the hold source, updated in closed form between events.
`timescale 1fs/1fs

module kq_lf_model #(
  parameter real COARSE_S = 100e-12,   // tick while the pump is off
  parameter real FINE_S = 10e-12       // tick while it drives
) (
  input  real current,      // A, pump into vctrl
  input  real conductance,  // S, hold source
  input  real preset,       // V, hold source
  output real vctrl,        // V at the end of the last step
  output real vctrl_mean,   // V, mean over the last step
  output real horizon_s,    // time of the next tick
  output int  updates       // counts steps, so readers wake on each
);

  real r_ohm;
  real c_f;
  real c3_f;

  // STATE
  real v3 = 0.0;          // vctrl, across C3
  real vc = 0.0;          // main capacitor
  real t_last_s = 0.0;
  real i_in = 0.0;        // inputs held since the last step
  real g_in = 0.0;
  real vp_in = 0.0;
  real next_coarse_s = 0.0;
  real next_fine_s = 0.0;
  bit fine_active = 0;
  bit pumping = 0;

  initial begin
    r_ohm = kq_params::scalar("filter_r_ohm");
    c_f = kq_params::scalar("filter_c_f");
    c3_f = kq_params::scalar("filter_c3_f");
    assert (r_ohm > 0.0 && c_f > 0.0 && c3_f > 0.0) else $fatal(1, "filter values must be positive");
    vctrl = v3;
    vctrl_mean = v3;
    horizon_s = 0.0;
    updates = 0;
  end

  function automatic real now_s();
    return $realtime * 1e-15;
  endfunction

  // Starts both capacitors at given voltages. Call at time zero only.
  task automatic set_state(input real v_c3, input real v_main);
    v3 = v_c3;
    vc = v_main;
    vctrl = v3;
    vctrl_mean = v3;
  endtask

  // CLOSED-FORM STEP
  // Free filter: the total charge ramps with the pump current and the
  // difference of the two capacitor voltages relaxes with tau = R Cs.
  task automatic step_free(input real dt, output real mean);
    real c_sum, tau, q, d, d_inf, decay, q_mean, d_mean;
    c_sum = c_f + c3_f;
    tau = r_ohm * c_f * c3_f / c_sum;
    q = c3_f * v3 + c_f * vc;
    d = v3 - vc;
    d_inf = i_in * r_ohm * c_f / c_sum;
    decay = $exp(-dt / tau);
    q_mean = q + i_in * dt / 2.0;
    d_mean = d_inf + (d - d_inf) * tau * (1.0 - decay) / dt;
    q = q + i_in * dt;
    d = d_inf + (d - d_inf) * decay;
    v3 = (q + c_f * d) / c_sum;
    vc = (q - c3_f * d) / c_sum;
    mean = (q_mean + c_f * d_mean) / c_sum;
  endtask

  // Held filter: x' = A x + b relaxes to the source voltage plus I / g,
  // with exp(A t) written through the two real eigenvalues of A.
  task automatic step_held(input real dt, output real mean);
    real a11, a12, a21, a22, trace, det, root, l1, l2, e1, e2, m1, m2;
    real v_ss, y3, yc, p_now, q_now, p_mean, q_mean;
    a11 = -(1.0 / r_ohm + g_in) / c3_f;
    a12 = 1.0 / (r_ohm * c3_f);
    a21 = 1.0 / (r_ohm * c_f);
    a22 = -1.0 / (r_ohm * c_f);
    trace = a11 + a22;
    det = a11 * a22 - a12 * a21;
    root = $sqrt(trace * trace / 4.0 - det);
    l1 = trace / 2.0 + root;
    l2 = trace / 2.0 - root;
    e1 = $exp(l1 * dt);
    e2 = $exp(l2 * dt);
    m1 = (e1 - 1.0) / (l1 * dt);
    m2 = (e2 - 1.0) / (l2 * dt);

    v_ss = vp_in + i_in / g_in;
    y3 = v3 - v_ss;
    yc = vc - v_ss;

    // exp(A t) = p I + q A, and its mean over the step likewise
    p_now = (l1 * e2 - l2 * e1) / (l1 - l2);
    q_now = (e1 - e2) / (l1 - l2);
    p_mean = (l1 * m2 - l2 * m1) / (l1 - l2);
    q_mean = (m1 - m2) / (l1 - l2);

    mean = v_ss + p_mean * y3 + q_mean * (a11 * y3 + a12 * yc);
    v3 = v_ss + p_now * y3 + q_now * (a11 * y3 + a12 * yc);
    vc = v_ss + p_now * yc + q_now * (a21 * y3 + a22 * yc);
  endtask

  task automatic integrate(output real mean);
    real dt;
    dt = now_s() - t_last_s;
    mean = v3;
    if (dt > 0.0) begin
      if (g_in > 0.0) step_held(dt, mean);
      else step_free(dt, mean);
      t_last_s = now_s();
    end
  endtask

  task automatic publish(input real mean);
    real horizon;
    horizon = next_coarse_s;
    if (pumping) horizon = fine_active ? next_fine_s : now_s() + FINE_S;
    if (horizon > next_coarse_s) horizon = next_coarse_s;
    vctrl = v3;
    vctrl_mean = mean;
    horizon_s = horizon;
    updates = updates + 1;
  endtask

  task automatic tick();
    real mean;
    integrate(mean);
    publish(mean);
  endtask

  // INPUT CHANGES
  // The step up to now uses the inputs held before the change.
  always @(current or conductance or preset) begin
    real mean;
    integrate(mean);
    assert (current == current && conductance >= 0.0) else $fatal(1, "filter input is not a number");
    i_in = current;
    g_in = conductance;
    vp_in = preset;
    pumping = (i_in != 0.0);
    publish(mean);
  end

  // TICKS
  // The first tick waits one femtosecond so that a testbench can set the state at time zero.
  initial begin
    next_coarse_s = 1e-15;
    #1;
    forever begin
      next_coarse_s = now_s() + COARSE_S;
      tick();
      assert (v3 > -0.5 && v3 < 2.5) else $fatal(1, "vctrl left the supply range: %g V", v3);
      #(COARSE_S * 1e15);
    end
  end

  always @(posedge pumping) begin
    fine_active = 1;
    next_fine_s = now_s() + FINE_S;
    while (pumping) begin
      #(FINE_S * 1e15);
      next_fine_s = now_s() + FINE_S;
      tick();
    end
    fine_active = 0;
  end

endmodule
