// Phase and frequency detector, sampled by each data edge, with the FD flop and mux.
`timescale 1ps/1fs

module detector_model;
  localparam int MAX_POINTS = 1024;
  localparam int FAST_STATE = -1;          // flop state captured with the ring fast

  // FITTED CURVES
  int  points;
  real pd_phase_s [0:MAX_POINTS-1];        // nearest c90 crossing minus the data edge at the pins
  real pd_current_a [0:MAX_POINTS-1];      // summer output current, positive into vctrl
  real pd_voltage_v [0:MAX_POINTS-1];      // mean PD differential output at the summer pins
  real fd_current_a;                       // summer output current at the FD's full positive state
  int  fd_fast_sign;                       // sign of the FD output with the ring fast
  real zero_s;                             // where the PD current crosses zero

  // STATE
  real pd_v = 0.0;                         // PD output held from the last edge
  bit  q = 0;                              // sign(c45) sign(c135) high
  int  fd_state = 1;
  int  captures = 0;
  bit  fd_enable = 0;
  bit  pd_up;
  bit  algebra_ok;
  real phase_s;

  task automatic setup();
    for (int k = 1; k < points; k++)
      if (pd_phase_s[k] <= pd_phase_s[k - 1])
        $fatal(1, "model: pd_phase_s must rise");
    if (fd_fast_sign != 1 && fd_fast_sign != -1)
      $fatal(1, "model: fd_fast_sign must be 1 or -1");
    zero_s = 0.0;
    for (int k = 1; k < points; k++)
      if (pd_current_a[k - 1] <= 0.0 && pd_current_a[k] > 0.0) begin
        zero_s = pd_phase_s[k - 1] - pd_current_a[k - 1] * (pd_phase_s[k] - pd_phase_s[k - 1])
                 / (pd_current_a[k] - pd_current_a[k - 1]);
        break;
      end
  endtask

  // Interpolated on the measured curve, held at its ends. The search starts from the
  // last segment, because the phase moves little from one edge to the next.
  int segment = 0;

  function automatic real pd_voltage(input real x);
    if (x <= pd_phase_s[0])
      return pd_voltage_v[0];
    if (x >= pd_phase_s[points - 1])
      return pd_voltage_v[points - 1];
    while (x < pd_phase_s[segment])
      segment--;
    while (x > pd_phase_s[segment + 1])
      segment++;
    return pd_voltage_v[segment] + (x - pd_phase_s[segment])
           * (pd_voltage_v[segment + 1] - pd_voltage_v[segment])
           / (pd_phase_s[segment + 1] - pd_phase_s[segment]);
  endfunction

  // Phase (s) at which the PD gives current_a, on the rising part of the curve next to its
  // zero: where the loop settles with another current into the summer. Beyond the curve's
  // reach it returns the end point that comes nearest.
  function automatic real phase_for(input real current_a);
    int k;
    k = 0;
    while (k < points - 2 && pd_phase_s[k + 1] < zero_s)
      k++;
    if (current_a >= 0.0) begin
      while (k < points - 2 && pd_current_a[k + 1] < current_a)
        k++;
    end else begin
      while (k > 0 && pd_current_a[k] > current_a)
        k--;
    end
    if (pd_current_a[k + 1] == pd_current_a[k])
      return pd_phase_s[k];
    if (current_a <= pd_current_a[k] && k == 0)
      return pd_phase_s[0];
    if (current_a >= pd_current_a[k + 1] && k == points - 2)
      return pd_phase_s[points - 1];
    return pd_phase_s[k] + (current_a - pd_current_a[k]) * (pd_phase_s[k + 1] - pd_phase_s[k])
           / (pd_current_a[k + 1] - pd_current_a[k]);
  endfunction

  // The mux passes the flop's state while Q is high and a balanced zero otherwise.
  function automatic real fd_current();
    if (!q || !fd_enable)
      return 0.0;
    return fd_current_a * fd_state * fd_fast_sign * FAST_STATE;
  endfunction

  // A data edge meets the ring at phase theta (cycles) running at freq_hz.
  task automatic on_edge(input real theta, input real freq_hz);
    bit epd, c90_high, qpd, qpol, q_next;
    int cycle;
    real fraction, crossing;

    // cos(2 pi (theta - d)) >= 0 while the phase lies within a quarter cycle of d
    cycle = int'(theta - 0.5);
    if (cycle > theta)
      cycle--;
    if (cycle + 1 <= theta)
      cycle++;
    fraction = theta - cycle;
    epd = fraction <= 0.25 || fraction >= 0.75;        // c0
    c90_high = fraction <= 0.5;                        // c90
    qpd = fraction <= 0.375 || fraction >= 0.875;      // c45
    qpol = fraction >= 0.125 && fraction <= 0.625;     // c135

    // the EPD picks the rising c90 crossing near c0's peak or the falling one near its trough
    crossing = epd ? (fraction >= 0.75 ? cycle + 1.0 : cycle) : cycle + 0.5;
    phase_s = (crossing - theta) / freq_hz;
    pd_up = epd != c90_high;
    algebra_ok = phase_s == 0.0 || pd_up == (phase_s > 0.0);
    pd_v = pd_voltage(phase_s);

    q_next = qpd == qpol;
    if (q_next && !q) begin
      fd_state = pd_up ? 1 : -1;
      captures++;
    end
    q = q_next;
  endtask
endmodule
