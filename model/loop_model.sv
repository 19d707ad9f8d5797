// Summer, offset DAC and the Rz-Cz filter with Cr and the hold switch.
`timescale 1ps/1fs

module loop_model;
  localparam int SPLITS = 32;              // table points a step for inputs that change inside it
  localparam int STATES = 6;               // summer current, vctrl, Cz node, then the held inputs
  localparam int ROWS = 3;
  localparam real HOLD_OHM = 100.0;        // hold switch to hold_v, on vctrl and on the Cz node
  localparam int MAX_TRANSFER = 256;
  localparam int SUMMER_SPLITS = 8;        // longest piece of a step over which the PD current is held

  // FITTED VALUES
  real summer_tau_s, dac_lsb_a, rz_ohm, cz_f, cr_f, hold_v, vctrl_min_v, vctrl_max_v;
  real summer_rc_s;                        // differential time constant of the PD input filter
  int  transfer_points;
  real summer_in_v [0:MAX_TRANSFER-1];     // PD input, rising
  real summer_out_a [0:MAX_TRANSFER-1];    // static summer current into vctrl

  // STATE
  real summer_a = 0.0;                     // summer output into vctrl
  real vctrl_v, cz_v;
  real input_a = 0.0;                      // PD and FD currents in the summer, ahead of its mirrors
  real pd_v = 0.0;                         // PD output at the summer pins
  real filtered_v = 0.0;                   // across the input capacitor
  real fd_a = 0.0;
  real mark_s = 0.0;                       // time into the step that the summer has reached
  int  transfer_segment = 0;
  real dac_a = 0.0;
  bit  hold = 0;
  real next [0:ROWS-1];
  real step_s;

  // first ROWS rows of exp(A t) at t = k step_s / SPLITS, hold open then closed
  real response [0:2*(SPLITS+1)*ROWS*STATES-1];

  //   d summer / dt = (input - summer) / tau
  //   Cr d vctrl / dt = summer + dac - (vctrl - cz) / Rz - hold (vctrl - hold_v) / Rh
  //   Cz d cz / dt = (vctrl - cz) / Rz - hold (cz - hold_v) / Rh
  localparam int SIZE = STATES * STATES;
  localparam int SYSTEM = 0, TERM = 1, SCALED = 2, PRODUCT = 3, SPLIT = 4, POWER = 5;
  real matrix [0:6*SIZE-1];                // work matrices, one slot each

  task automatic system_matrix(input bit closed);
    real g_hold;
    g_hold = closed ? 1.0 / HOLD_OHM : 0.0;
    for (int k = 0; k < SIZE; k++)
      matrix[SYSTEM*SIZE+k] = 0.0;
    matrix[SYSTEM*SIZE + 0*STATES+0] = -1.0 / summer_tau_s;
    matrix[SYSTEM*SIZE + 0*STATES+3] = 1.0 / summer_tau_s;
    matrix[SYSTEM*SIZE + 1*STATES+0] = 1.0 / cr_f;
    matrix[SYSTEM*SIZE + 1*STATES+1] = -(1.0 / rz_ohm + g_hold) / cr_f;
    matrix[SYSTEM*SIZE + 1*STATES+2] = 1.0 / (rz_ohm * cr_f);
    matrix[SYSTEM*SIZE + 1*STATES+4] = 1.0 / cr_f;
    matrix[SYSTEM*SIZE + 1*STATES+5] = g_hold / cr_f;
    matrix[SYSTEM*SIZE + 2*STATES+1] = 1.0 / (rz_ohm * cz_f);
    matrix[SYSTEM*SIZE + 2*STATES+2] = -(1.0 / rz_ohm + g_hold) / cz_f;
    matrix[SYSTEM*SIZE + 2*STATES+5] = g_hold / cz_f;
  endtask

  // slot z = slot x times slot y, z apart from x and y
  task automatic multiply(input int x, input int y, input int z);
    for (int r = 0; r < STATES; r++)
      for (int c = 0; c < STATES; c++) begin
        matrix[z*SIZE + r*STATES+c] = 0.0;
        for (int k = 0; k < STATES; k++)
          matrix[z*SIZE + r*STATES+c] += matrix[x*SIZE + r*STATES+k] * matrix[y*SIZE + k*STATES+c];
      end
  endtask

  task automatic copy(input int from, input int to);
    for (int k = 0; k < SIZE; k++)
      matrix[to*SIZE+k] = matrix[from*SIZE+k];
  endtask

  task automatic identity(input int slot);
    for (int k = 0; k < SIZE; k++)
      matrix[slot*SIZE+k] = (k % (STATES + 1) == 0) ? 1.0 : 0.0;
  endtask

  // SPLIT = exp(SYSTEM h), by a Taylor series on h/256 squared back up
  task automatic exponential(input real h);
    for (int k = 0; k < SIZE; k++)
      matrix[SCALED*SIZE+k] = matrix[SYSTEM*SIZE+k] * h / 256.0;
    identity(TERM);
    identity(SPLIT);
    for (int order = 1; order <= 12; order++) begin
      multiply(TERM, SCALED, PRODUCT);
      for (int k = 0; k < SIZE; k++) begin
        matrix[TERM*SIZE+k] = matrix[PRODUCT*SIZE+k] / order;
        matrix[SPLIT*SIZE+k] += matrix[TERM*SIZE+k];
      end
    end
    repeat (8) begin
      multiply(SPLIT, SPLIT, PRODUCT);
      copy(PRODUCT, SPLIT);
    end
  endtask

  task automatic setup(input real step);
    step_s = step;
    if (summer_rc_s <= 0.0)
      $fatal(1, "model: summer_rc_s must be positive");
    for (int k = 1; k < transfer_points; k++)
      if (summer_in_v[k] <= summer_in_v[k - 1])
        $fatal(1, "model: summer_in_v must rise");
    if (!(summer_out_a[0] < 0.0 && summer_out_a[transfer_points - 1] > 0.0))
      $fatal(1, "model: summer_out_a must run from sinking to sourcing");
    for (int closed = 0; closed < 2; closed++) begin
      system_matrix(closed);
      exponential(step_s / SPLITS);
      identity(POWER);
      for (int k = 0; k <= SPLITS; k++) begin
        for (int r = 0; r < ROWS; r++)
          for (int c = 0; c < STATES; c++)
            response[((closed * (SPLITS + 1) + k) * ROWS + r) * STATES + c]
              = matrix[POWER*SIZE + r*STATES+c];
        multiply(POWER, SPLIT, PRODUCT);
        copy(PRODUCT, POWER);
      end
    end
    vctrl_v = hold_v;
    cz_v = hold_v;
  endtask

  function automatic int entry(input int k, input int r, input int c);
    return ((hold * (SPLITS + 1) + k) * ROWS + r) * STATES + c;
  endfunction

  function automatic real dac_current(input bit sign, input int magnitude);
    return (sign ? 1.0 : -1.0) * magnitude * dac_lsb_a;
  endfunction

  // SUMMER

  // static transfer of the preamp and pairs, held at its ends where it saturates
  function automatic real transfer(input real v);
    if (v <= summer_in_v[0])
      return summer_out_a[0];
    if (v >= summer_in_v[transfer_points - 1])
      return summer_out_a[transfer_points - 1];
    while (v < summer_in_v[transfer_segment])
      transfer_segment--;
    while (v > summer_in_v[transfer_segment + 1])
      transfer_segment++;
    return summer_out_a[transfer_segment] + (v - summer_in_v[transfer_segment])
           * (summer_out_a[transfer_segment + 1] - summer_out_a[transfer_segment])
           / (summer_in_v[transfer_segment + 1] - summer_in_v[transfer_segment]);
  endfunction

  // The input filter runs exactly on the held PD output, and the saturating transfer of
  // its voltage at the middle of each piece is the current held over that piece.
  task automatic summer_to(input real offset_s);
    real stop, piece, middle_v;
    if (offset_s > step_s)
      offset_s = step_s;
    while (mark_s < offset_s) begin
      stop = mark_s + step_s / SUMMER_SPLITS;
      if (stop > offset_s)
        stop = offset_s;
      piece = stop - mark_s;
      middle_v = pd_v + (filtered_v - pd_v) * $exp(-0.5 * piece / summer_rc_s);
      change_input(transfer(middle_v) + fd_a, step_s - mark_s);
      filtered_v = pd_v + (filtered_v - pd_v) * $exp(-piece / summer_rc_s);
      mark_s = stop;
    end
  endtask

  // new PD output and FD current from offset_s into the step
  task automatic summer_inputs(input real pd_now_v, input real fd_now_a, input real offset_s);
    summer_to(offset_s);
    pd_v = pd_now_v;
    fd_a = fd_now_a;
  endtask

  // STEP

  task automatic begin_step(input bit hold_now, input real dac_now);
    int base;
    hold = hold_now;
    dac_a = dac_now;
    mark_s = 0.0;
    base = entry(SPLITS, 0, 0);
    for (int r = 0; r < ROWS; r++) begin
      next[r] = response[base] * summer_a + response[base + 1] * vctrl_v
                + response[base + 2] * cz_v + response[base + 3] * input_a
                + response[base + 4] * dac_a + response[base + 5] * hold_v;
      base += STATES;
    end
  endtask

  // An input change held for the rest of the step, remaining_s before its end.
  task automatic change_input(input real new_input, input real remaining_s);
    real position, low, high;
    int  k, base;
    if (new_input == input_a)
      return;
    position = remaining_s / step_s * SPLITS;
    if (position < 0.0)
      position = 0.0;
    if (position > SPLITS)
      position = SPLITS;
    k = int'(position - 0.5);
    if (k < 0)
      k = 0;
    if (k > SPLITS - 1)
      k = SPLITS - 1;
    base = entry(k, 0, 3);
    for (int r = 0; r < ROWS; r++) begin
      low = response[base];
      high = response[base + ROWS * STATES];
      next[r] += (low + (position - k) * (high - low)) * (new_input - input_a);
      base += STATES;
    end
    input_a = new_input;
  endtask

  task automatic end_step();
    summer_to(step_s);
    summer_a = next[0];
    vctrl_v = next[1];
    cz_v = next[2];
    if (vctrl_v < vctrl_min_v)
      vctrl_v = vctrl_min_v;
    if (vctrl_v > vctrl_max_v)
      vctrl_v = vctrl_max_v;
  endtask
endmodule
