// Channel and CTLE pulse response at the sampler input, acting on the bits sent.
`timescale 1ps/1fs

module pulse_channel;
  localparam int GRID_SHIFT = 5;
  localparam int GRID = 1 << GRID_SHIFT;   // waveform points a UI
  localparam int GROUP_BITS = 6;
  localparam int CODES = 1 << GROUP_BITS;
  localparam int MAX_GROUPS = 8;
  localparam int MAX_PULSE = 8192;
  localparam int HISTORY = 1024;           // bits kept, a power of two

  // FITTED RESPONSE
  real dt_s, t0_s;
  real pulse_v [0:MAX_PULSE-1];
  int  pulse_count;

  // TABLES
  real ui_s;
  int  first_tap, taps, groups;
  real group_v [0:MAX_GROUPS*CODES*GRID-1]; // level of six taps for each code of their bits
  real step_cross_s;                       // zero crossing of a lone step after the bit starts
  int  step_point;
  real mean_cross_s;                       // mean crossing of the PRBS7 edges after their bit starts

  // BITS SENT
  int  codes [0:HISTORY-1];                // six newest bits at each index, bit 0 its own
  int  newest = -1;

  // floor, without a system call on the step path
  function automatic int floor_int(input real x);
    int k;
    k = int'(x - 0.5);
    if (k > x)
      k--;
    if (k + 1 <= x)
      k++;
    return k;
  endfunction

  function automatic real pulse_at(input real t);
    real position;
    int  k;
    position = (t - t0_s) / dt_s;
    if (position < 0.0 || position > pulse_count - 1)
      return 0.0;
    k = floor_int(position);
    if (k >= pulse_count - 1)
      return pulse_v[pulse_count - 1];
    return pulse_v[k] + (position - k) * (pulse_v[k + 1] - pulse_v[k]);
  endfunction

  // The waveform is the sum of one table look-up per group of six bits, because a
  // sum over every tap at every point is too slow for microsecond runs.
  task automatic setup(input real ui);
    int last_tap, tap;
    real sum, level, previous;
    ui_s = ui;
    first_tap = floor_int(t0_s / ui_s);
    last_tap = floor_int((t0_s + (pulse_count - 1) * dt_s) / ui_s);
    taps = last_tap - first_tap + 1;
    groups = (taps + GROUP_BITS - 1) / GROUP_BITS;
    if (groups > MAX_GROUPS)
      $fatal(1, "model: pulse response spans %0d UI, more than %0d", taps, MAX_GROUPS * GROUP_BITS);

    for (int g = 0; g < groups; g++)
      for (int code = 0; code < CODES; code++)
        for (int m = 0; m < GRID; m++) begin
          sum = 0.0;
          for (int r = 0; r < GROUP_BITS; r++) begin
            tap = first_tap + g * GROUP_BITS + r;
            level = pulse_at(m * ui_s / GRID + tap * ui_s);
            sum += code[r] ? level : -level;
          end
          group_v[(g * CODES + code) * GRID + m] = sum;
        end

    // lone step from a long run of zeros to a long run of ones
    step_cross_s = -1.0;
    previous = step_level(0);
    for (int q = 1; q <= (first_tap + taps) * GRID; q++) begin
      level = step_level(q);
      if (previous <= 0.0 && level > 0.0) begin
        step_cross_s = (q - 1 + previous / (previous - level)) * ui_s / GRID;
        break;
      end
      previous = level;
    end
    if (step_cross_s < 0.0)
      $fatal(1, "model: the pulse response never carries a step through zero");
    step_point = floor_int(step_cross_s / ui_s * GRID);
    prbs7_crossing(mean_cross_s);
  endtask

  // Mean edge crossing over the second of two PRBS7 periods, the history cleared after it.
  task automatic prbs7_crossing(output real mean_s);
    bit [6:0] state;
    bit value, found;
    real t, sum;
    int count;
    state = '1;
    for (int k = 0; k < 2 * 127 + taps; k++) begin
      value = state[6] ^ state[5];
      state = {state[5:0], value};
      push(value);
    end
    sum = 0.0;
    count = 0;
    for (int k = 127; k < 2 * 127; k++)
      if (codes[k][0] != codes[k][1]) begin
        edge_crossing(k, found, t);
        if (found) begin
          sum += t - k * ui_s;
          count++;
        end
      end
    newest = -1;
    if (count == 0)
      $fatal(1, "model: no PRBS7 edge crosses zero");
    mean_s = sum / count;
  endtask

  function automatic real step_level(input int q);
    real sum;
    int  window;
    window = q / GRID;
    sum = 0.0;
    for (int tap = first_tap; tap < first_tap + taps; tap++)
      sum += (tap <= window ? 1.0 : -1.0) * pulse_at((q % GRID) * ui_s / GRID + tap * ui_s);
    return sum;
  endfunction

  // BIT HISTORY

  task automatic push(input bit value);
    int previous;
    previous = newest < 0 ? 0 : codes[newest & (HISTORY - 1)];
    newest++;
    codes[newest & (HISTORY - 1)] = ((previous << 1) | value) & (CODES - 1);
  endtask

  // Bits ahead of the first one are zeros, the driver's rest level.
  function automatic int code_at(input int k);
    if (k < 0)
      return 0;
    if (k > newest || k <= newest - HISTORY)
      $fatal(1, "model: bit %0d is outside the history (newest %0d)", k, newest);
    return codes[k & (HISTORY - 1)];
  endfunction

  function automatic bit bit_at(input int k);
    return code_at(k) & 1;
  endfunction

  // WAVEFORM

  // n counts GRID points from the start of bit 0 at the transmitter
  function automatic real level_at_point(input int n);
    int  k, m;
    real sum;
    k = (n >>> GRID_SHIFT) - first_tap;
    if (k > newest)
      $fatal(1, "model: bit %0d is not sent yet (newest %0d)", k, newest);
    m = n & (GRID - 1);
    sum = 0.0;
    for (int g = 0; g < groups; g++) begin
      sum += group_v[((g * CODES + (k < 0 ? 0 : codes[k & (HISTORY - 1)])) << GRID_SHIFT) + m];
      k -= GROUP_BITS;
    end
    return sum;
  endfunction

  // t is the time since bit 0 started at the transmitter; both neighbouring points in one pass
  function automatic real level_at(input real t);
    real position, low, high;
    int  n, k, m, next_k, next_m, code;
    position = t / ui_s * GRID;
    n = int'(position - 0.5);
    if (n > position)
      n--;
    if (n + 1 <= position)
      n++;
    k = (n >>> GRID_SHIFT) - first_tap;
    m = n & (GRID - 1);
    next_k = ((n + 1) >>> GRID_SHIFT) - first_tap;
    next_m = (n + 1) & (GRID - 1);
    if (next_k > newest)
      $fatal(1, "model: bit %0d is not sent yet (newest %0d)", next_k, newest);
    low = 0.0;
    high = 0.0;
    for (int g = 0; g < groups; g++) begin
      code = k < 0 ? 0 : codes[k & (HISTORY - 1)];
      low += group_v[((g * CODES + code) << GRID_SHIFT) + m];
      code = next_k < 0 ? 0 : codes[next_k & (HISTORY - 1)];
      high += group_v[((g * CODES + code) << GRID_SHIFT) + next_m];
      k -= GROUP_BITS;
      next_k -= GROUP_BITS;
    end
    return low + (position - n) * (high - low);
  endfunction

  // Crossing of the edge into bit k, searched outwards from the lone step's crossing.
  // found is 0 where the waveform does not cross within half a UI of it.
  task automatic edge_crossing(input int k, output bit found, output real t);
    int  n;
    real sense, here, next;
    sense = bit_at(k) ? 1.0 : -1.0;
    n = k * GRID + step_point;
    here = sense * level_at_point(n);
    next = sense * level_at_point(n + 1);
    for (int step = 0; step < GRID / 2; step++) begin
      if (here <= 0.0 && next > 0.0) begin
        t = (n + here / (here - next)) * ui_s / GRID;
        found = 1;
        return;
      end
      if (here > 0.0) begin
        n--;
        next = here;
        here = sense * level_at_point(n);
      end else begin
        n++;
        here = next;
        next = sense * level_at_point(n + 1);
      end
    end
    found = 0;
  endtask
endmodule
