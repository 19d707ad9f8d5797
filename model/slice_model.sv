// Real-number model of the kokringcdr slice, stepped once a UI.
`timescale 1ps/1fs

module slice_model (
  input  logic [4:0] band,
  input  logic [4:0] cen,
  input  logic       dac_s,
  input  logic [4:0] dac,
  input  logic       hold,
  input  logic       fd_en,
  input  logic       locked,               // from the logic, read by the assertions only
  output logic       clk2g,
  output logic [3:0] dout
);
  localparam int PHASE_HISTORY = 64;
  localparam int BLOCK_UI = 64;            // ring frequency check in LOCKED
  localparam int WINDOW_UI = 1024;         // phase check in LOCKED
  localparam int LOOKAHEAD_BITS = 64;
  localparam int MAX_VALUES = 8192;
  localparam int MAX_MESSAGES = 20;
  localparam int KEYS = 34;
  localparam real TWO_PI = 6.283185307179586;
  localparam real FREQ_LIMIT = 0.005;
  localparam real PHASE_LIMIT_UI = 0.1;
  localparam real BEAT_ERROR = 0.01;
  localparam real BEAT_ERROR_MAX = 0.08;   // further off, PRBS7 runs alias the beat
  localparam int  BEAT_EDGES = 8;
  localparam real BEAT_SLIP_UI = 4.0;      // beats averaged by the FD sign check
  localparam real BEAT_MIN_UI = 127.0;     // and at least one PRBS7 period

  pulse_channel  channel ();
  data_source    source ();
  sampler_model  sampler ();
  detector_model detector ();
  ring_model     ring ();
  loop_model     loop ();
  deser_model    deser (.clk2g(clk2g), .dout(dout));

  // FITTED VALUES
  real ui_s, vdd_v, rj_ui, det_delay_s;
  int  seed;

  // BENCH CONTROLS
  real data_ppm = 0.0;
  real extra_rj_ui = 0.0;
  real jitter_rms_s;                       // random jitter on every data edge
  real sj_hz = 0.0;
  real sj_ui_pp = 0.0;
  int  jump_ui = -1;
  real jump_pct = 0.0;
  bit  jump_mask = 0;                      // lock checks wait for the logic to drop lock after a jump
  real start_phase_ui;
  bit  align_first_edge = 0;
  int  wave_handle = 0;
  int  wave_first, wave_last;
  int  sample_handle = 0;

  // MONITORS
  int  steps = 0;
  real step_s;
  real target_hz;
  real pd_zero;                            // UI
  real eye_centre;                         // PRBS7 eye middle after the bit leaves the driver
  real freq_hz;
  int  edges = 0;
  real phase_sum_ui = 0.0;                 // nearest c90 crossing minus edge, summed over edges
  real phase_history [0:PHASE_HISTORY-1];
  real phase_running [0:PHASE_HISTORY-1];  // phase_sum_ui after each edge
  // The same phase with the edge's own delay through the channel taken out: the
  // crossing's distance from its bit boundary less a lone step's. What is left is the
  // loop's phase and the random jitter, not the pattern's spread of edge times.
  real clean_sum_ui = 0.0;
  real clean_running [0:PHASE_HISTORY-1];
  real edge_pattern_s;                     // pending edge's crossing less a lone step's
  int  samples = 0;
  int  bits_checked = 0;
  int  bit_errors = 0;
  int  offset_count = 0;                   // sampling instants against the eye centre
  real offset_sum_ui = 0.0;
  real offset_square_ui = 0.0;
  real offset_min_ui = 0.0;
  real offset_max_ui = 0.0;
  int  assertions_failed = 0;
  event stepped;

  real values [0:MAX_VALUES-1];            // parameter file, one key at a time

  // STEP STATE
  int  edge_seed;
  int  next_edge_bit = 0;
  bit  edge_pending = 0;
  real edge_time_s;
  real vctrl_before;
  int  band_code = 0, cen_code = 0, dac_code = 0;
  bit  dac_sign = 0, hold_now = 1, fd_now = 0, locked_now = 0;
  bit  band_known = 0;
  int  last_sampled = -1;
  real block_theta = 0.0;
  int  window_edges = 0;
  real window_sum_ui = 0.0;
  real fd_a = 0.0, fd_mark_s = 0.0;
  bit  beat_open = 0, beat_fd_off = 0;     // beat_open once the FD flop has captured
  real beat_start_s, beat_charge, beat_error;
  real beat_slip = 0.0;                    // ring phase less data phase at the beat start, UI
  int  beat_edges;

  // ASSERTIONS

  task automatic fail(input string message);
    assertions_failed++;
    if (assertions_failed <= MAX_MESSAGES)
      $display("model assertion at %.3f ns: %s", $realtime * 1.0e-3, message);
  endtask

  task automatic report();
    $display("model_assertions_failed = %0d", assertions_failed);
  endtask

  // PARAMETER FILE

  function automatic string key_name(input int index);
    case (index)
      0: return "ui_s";              1: return "vdd_v";            2: return "rj_ui";
      3: return "seed";              4: return "pulse_dt_s";       5: return "pulse_t0_s";
      6: return "pulse_v";           7: return "sampler_offset_v"; 8: return "det_delay_s";
      9: return "sample_even_s";    10: return "sample_odd_s";    11: return "pd_phase_s";
      12: return "pd_current_a";    13: return "fd_current_a";    14: return "fd_fast_sign";
      15: return "summer_tau_s";    16: return "dac_lsb_a";       17: return "rz_ohm";
      18: return "cz_f";            19: return "cr_f";            20: return "hold_v";
      21: return "vctrl_min_v";     22: return "vctrl_max_v";     23: return "band_freq_hz";
      24: return "cen_mid";         25: return "cen_codes";       26: return "cen_ratio";
      27: return "vctrl_mid_v";     28: return "vctrl_points_v";  29: return "vctrl_ratio";
      30: return "pd_voltage_v";    31: return "summer_rc_s";     32: return "summer_in_v";
      33: return "summer_out_a";
      default: return "";
    endcase
  endfunction

  // list keys with the largest count each takes, 0 for a scalar
  function automatic int key_limit(input int index);
    case (index)
      6: return channel.MAX_PULSE;
      11, 12, 30: return detector.MAX_POINTS;
      32, 33: return loop.MAX_TRANSFER;
      23: return ring.BANDS;
      25, 26, 28, 29: return ring.MAX_POINTS;
      default: return 0;
    endcase
  endfunction

  function automatic bit is_integer_key(input int index);
    return index == 3 || index == 14 || index == 24;
  endfunction

  task automatic read_params(input string path);
    int handle, status, count, index;
    string key;
    bit seen [0:KEYS-1];
    int lengths [0:KEYS-1];

    handle = $fopen(path, "r");
    if (handle == 0)
      $fatal(1, "model: cannot read the parameter file %s", path);
    for (int k = 0; k < KEYS; k++)
      seen[k] = 0;

    forever begin
      status = $fscanf(handle, "%s", key);
      if (status != 1)
        break;
      index = -1;
      for (int k = 0; k < KEYS; k++)
        if (key == key_name(k))
          index = k;
      if (index < 0)
        $fatal(1, "model: unknown parameter %s in %s", key, path);
      if (seen[index])
        $fatal(1, "model: parameter %s given twice", key);
      seen[index] = 1;
      status = $fscanf(handle, "%d", count);
      if (status != 1 || count < 1)
        $fatal(1, "model: parameter %s has no count", key);
      if (key_limit(index) == 0 ? count != 1 : (count < 2 || count > key_limit(index)))
        $fatal(1, "model: parameter %s has %0d values", key, count);
      if (index == 23 && count != ring.BANDS)
        $fatal(1, "model: band_freq_hz needs %0d values", ring.BANDS);
      for (int k = 0; k < count; k++) begin
        status = $fscanf(handle, "%g", values[k]);
        if (status != 1)
          $fatal(1, "model: parameter %s value %0d does not read as a number", key, k);
        if (values[k] != values[k] || values[k] - values[k] != 0.0)
          $fatal(1, "model: parameter %s value %0d is not finite", key, k);
        if (is_integer_key(index) && values[k] != $floor(values[k]))
          $fatal(1, "model: parameter %s must be an integer", key);
      end
      lengths[index] = count;
      store(index, count);
    end
    $fclose(handle);

    for (int k = 0; k < KEYS; k++)
      if (!seen[k])
        $fatal(1, "model: parameter %s missing from %s", key_name(k), path);
    if (lengths[11] != lengths[12] || lengths[11] != lengths[30])
      $fatal(1, "model: pd_phase_s, pd_current_a and pd_voltage_v differ in length");
    if (lengths[32] != lengths[33])
      $fatal(1, "model: summer_in_v and summer_out_a differ in length");
    if (lengths[25] != lengths[26])
      $fatal(1, "model: cen_codes and cen_ratio differ in length");
    if (lengths[28] != lengths[29])
      $fatal(1, "model: vctrl_points_v and vctrl_ratio differ in length");
    if (ui_s <= 0.0 || channel.dt_s <= 0.0 || loop.summer_tau_s <= 0.0 || loop.summer_rc_s <= 0.0
        || loop.rz_ohm <= 0.0
        || loop.cz_f <= 0.0 || loop.cr_f <= 0.0 || rj_ui < 0.0 || det_delay_s <= -ui_s || det_delay_s >= ui_s)
      $fatal(1, "model: a time, resistance or capacitance parameter is out of range");
    if (loop.vctrl_min_v >= loop.vctrl_max_v)
      $fatal(1, "model: vctrl_min_v must lie below vctrl_max_v");
  endtask

  task automatic store(input int index, input int count);
    case (index)
      0: ui_s = values[0];
      1: vdd_v = values[0];
      2: rj_ui = values[0];
      3: seed = $rtoi(values[0]);
      4: channel.dt_s = values[0];
      5: channel.t0_s = values[0];
      6: begin
        channel.pulse_count = count;
        for (int k = 0; k < count; k++) channel.pulse_v[k] = values[k];
      end
      7: sampler.offset_v = values[0];
      8: det_delay_s = values[0];
      9: sampler.even_s = values[0];
      10: sampler.odd_s = values[0];
      11: begin
        detector.points = count;
        for (int k = 0; k < count; k++) detector.pd_phase_s[k] = values[k];
      end
      12: for (int k = 0; k < count; k++) detector.pd_current_a[k] = values[k];
      13: detector.fd_current_a = values[0];
      14: detector.fd_fast_sign = $rtoi(values[0]);
      15: loop.summer_tau_s = values[0];
      16: loop.dac_lsb_a = values[0];
      17: loop.rz_ohm = values[0];
      18: loop.cz_f = values[0];
      19: loop.cr_f = values[0];
      20: loop.hold_v = values[0];
      21: loop.vctrl_min_v = values[0];
      22: loop.vctrl_max_v = values[0];
      23: for (int k = 0; k < count; k++) ring.band_freq_hz[k] = values[k];
      24: ring.cen_mid = $rtoi(values[0]);
      25: begin
        ring.cen_count = count;
        for (int k = 0; k < count; k++) ring.cen_codes[k] = values[k];
      end
      26: for (int k = 0; k < count; k++) ring.cen_ratio[k] = values[k];
      27: ring.vctrl_mid_v = values[0];
      28: begin
        ring.vctrl_count = count;
        for (int k = 0; k < count; k++) ring.vctrl_points_v[k] = values[k];
      end
      29: for (int k = 0; k < count; k++) ring.vctrl_ratio[k] = values[k];
      30: for (int k = 0; k < count; k++) detector.pd_voltage_v[k] = values[k];
      31: loop.summer_rc_s = values[0];
      32: begin
        loop.transfer_points = count;
        for (int k = 0; k < count; k++) loop.summer_in_v[k] = values[k];
      end
      33: for (int k = 0; k < count; k++) loop.summer_out_a[k] = values[k];
      default: $fatal(1, "model: no store for parameter %0d", index);
    endcase
  endtask

  // BENCH CONTROLS

  task automatic select_source(input string name);
    if (name == "prbs7") source.select(source.PRBS7);
    else if (name == "prbs31") source.select(source.PRBS31);
    else if (name == "payload") source.select(source.PAYLOAD);
    else if (name == "file") source.select(source.FILE);
    else $fatal(1, "model: unknown data source %s", name);
  endtask

  task automatic set_stuck(input bit on);
    deser.stuck = on;
  endtask

  task automatic set_ring_scale(input real scale);
    ring.scale = scale;
  endtask

  task automatic jump_frequency(input real percent);
    ring.jump = ring.jump * (1.0 + percent / 100.0);
    jump_mask = 1;
  endtask

  task automatic set_sampler(input real skew_ui, input real jitter_ui, input real noise_v);
    sampler.skew_ui = skew_ui;
    sampler.jitter_ui = jitter_ui;
    sampler.noise_v = noise_v;
  endtask

  task automatic set_jitter(input real extra_ui, input real frequency_hz, input real amplitude_ui_pp);
    extra_rj_ui = extra_ui;
    jitter_rms_s = $sqrt(rj_ui * rj_ui + extra_rj_ui * extra_rj_ui) * step_s;
    sj_hz = frequency_hz;
    sj_ui_pp = amplitude_ui_pp;
  endtask

  // Sampler-input waveform, GRID points a UI, over bits first to first + count - 1.
  task automatic write_wave(input string path, input int first, input int count);
    wave_handle = $fopen(path, "w");
    if (wave_handle == 0)
      $fatal(1, "model: cannot write %s", path);
    wave_first = first;
    wave_last = first + count;
  endtask

  task automatic log_samples(input string path);
    sample_handle = $fopen(path, "w");
    if (sample_handle == 0)
      $fatal(1, "model: cannot write %s", path);
    $fdisplay(sample_handle, "# bit even offset_ui");
  endtask

  task automatic close_files();
    if (wave_handle != 0)
      $fclose(wave_handle);
    if (sample_handle != 0)
      $fclose(sample_handle);
    wave_handle = 0;
    sample_handle = 0;
  endtask

  task automatic configure();
    string path, text;
    real value;
    int number;
    if (!$value$plusargs("params=%s", path))
      $fatal(1, "model: no +params=FILE");
    read_params(path);
    if ($value$plusargs("seed=%d", number))
      seed = number;
    if ($value$plusargs("bits=%s", text))
      source.load(text);
    if ($value$plusargs("source=%s", text))
      select_source(text);
    if ($test$plusargs("stuck"))
      set_stuck(1);
    if ($value$plusargs("ring_scale=%g", value))
      set_ring_scale(value);
    if ($value$plusargs("data_ppm=%g", value))
      data_ppm = value;
    void'($value$plusargs("jump_ui=%d", jump_ui));
    void'($value$plusargs("jump_pct=%g", jump_pct));
    void'($value$plusargs("extra_rj_ui=%g", extra_rj_ui));
    void'($value$plusargs("sample_skew_ui=%g", sampler.skew_ui));
    void'($value$plusargs("sample_jitter_ui=%g", sampler.jitter_ui));
    void'($value$plusargs("noise_v=%g", sampler.noise_v));
    void'($value$plusargs("sj_hz=%g", sj_hz));
    void'($value$plusargs("sj_ui_pp=%g", sj_ui_pp));
    align_first_edge = $value$plusargs("start_phase_ui=%g", start_phase_ui);

    step_s = ui_s / (1.0 + data_ppm * 1.0e-6);
    jitter_rms_s = $sqrt(rj_ui * rj_ui + extra_rj_ui * extra_rj_ui) * step_s;
    target_hz = 0.5 / ui_s;
    channel.setup(step_s);
    loop.setup(step_s);
    ring.setup();
    detector.setup();
    pd_zero = detector.zero_s / step_s;
    eye_centre = channel.mean_cross_s + 0.5 * step_s;
    if ($value$plusargs("start_vctrl=%g", value)) begin
      loop.vctrl_v = value;
      loop.cz_v = value;
    end
    vctrl_before = loop.vctrl_v;
    edge_seed = seed;
    source.seed = seed + 1;
    sampler.seed = seed + 2;
    for (int k = 0; k < PHASE_HISTORY; k++) begin
      phase_history[k] = 0.0;
      phase_running[k] = 0.0;
      clean_running[k] = 0.0;
    end
  endtask

  // MONITOR FUNCTIONS

  // mean over the last count edges, at most PHASE_HISTORY - 1
  function automatic real recent_phase_ui(input int count);
    if (count > PHASE_HISTORY - 1)
      count = PHASE_HISTORY - 1;
    if (count > edges)
      count = edges;
    if (count < 1)
      return 0.0;
    if (count == edges)
      return phase_sum_ui / count;
    return (phase_sum_ui - phase_running[(edges - 1 - count) % PHASE_HISTORY]) / count;
  endfunction

  // the same mean with each edge's channel delay taken out
  function automatic real recent_clean_phase_ui(input int count);
    if (count > PHASE_HISTORY - 1)
      count = PHASE_HISTORY - 1;
    if (count > edges)
      count = edges;
    if (count < 1)
      return 0.0;
    if (count == edges)
      return clean_sum_ui / count;
    return (clean_sum_ui - clean_running[(edges - 1 - count) % PHASE_HISTORY]) / count;
  endfunction

  function automatic real pd_zero_ui();
    return pd_zero;
  endfunction

  function automatic real vctrl_v();
    return loop.vctrl_v;
  endfunction

  function automatic real cycles();
    return ring.theta;
  endfunction

  task automatic clear_sample_stats();
    offset_count = 0;
    offset_sum_ui = 0.0;
    offset_square_ui = 0.0;
    offset_min_ui = 0.0;
    offset_max_ui = 0.0;
  endtask

  function automatic real offset_mean_ui();
    return offset_count > 0 ? offset_sum_ui / offset_count : 0.0;
  endfunction

  function automatic real offset_rms_ui();
    real mean, square;
    mean = offset_mean_ui();
    square = offset_count > 0 ? offset_square_ui / offset_count - mean * mean : 0.0;
    return square > 0.0 ? $sqrt(square) : 0.0;
  endfunction

  function automatic real eye_centre_s();
    return eye_centre;
  endfunction

  // STEP HELPERS

  task automatic send_up_to(input int k);
    while (channel.newest < k)
      channel.push(source.next_bit());
  endtask

  function automatic real sj_shift(input real t);
    if (sj_hz <= 0.0 || sj_ui_pp == 0.0)
      return 0.0;
    return 0.5 * sj_ui_pp * step_s * $sin(TWO_PI * sj_hz * t);
  endfunction

  // Next data edge at the detector pins, scanning no further than bits that can reach the step.
  task automatic find_edge(input real t_end);
    real crossing;
    bit found;
    int code;
    while (!edge_pending && next_edge_bit * step_s + channel.step_cross_s - step_s <= t_end) begin
      if (channel.newest < next_edge_bit + LOOKAHEAD_BITS)
        send_up_to(next_edge_bit + 2 * LOOKAHEAD_BITS);
      found = 0;
      code = channel.code_at(next_edge_bit);
      if (code[0] != code[1])
        channel.edge_crossing(next_edge_bit, found, crossing);
      if (found) begin
        edge_pattern_s = crossing - next_edge_bit * step_s - channel.step_cross_s;
        edge_time_s = crossing + det_delay_s + (sj_ui_pp != 0.0 ? sj_shift(crossing) : 0.0)
                      + jitter_rms_s * $dist_normal(edge_seed, 0, 1000000) * 1.0e-6;
        edge_pending = 1;
      end
      next_edge_bit++;
    end
  endtask

  task automatic note_fd(input real t);
    beat_charge += fd_a * (t - fd_mark_s);
    fd_mark_s = t;
  endtask

  // The FD's mean current must pull the ring towards the target. It is averaged over four
  // beats, because in one beat a long PRBS7 run across the Q edge can capture the wrong PD sign,
  // and over one PRBS7 period at least, because at 7.5% four beats span only 53 UI, and a
  // stretch of the pattern that short left the mean at -0.4 uA against about 11 uA.
  task automatic close_beat(input real t, input real freq, input real slip);
    real error, mean;
    error = freq / target_hz - 1.0;
    if (beat_open && !beat_fd_off && beat_edges >= BEAT_EDGES && t > beat_start_s
        && $abs(beat_error) > BEAT_ERROR && $abs(error) > BEAT_ERROR && beat_error * error > 0.0
        && $abs(beat_error) < BEAT_ERROR_MAX && $abs(error) < BEAT_ERROR_MAX) begin
      mean = beat_charge / (t - beat_start_s);
      if (mean * error >= 0.0)
        fail($sformatf("FD mean current %.3g uA over four beats pulls a %.2f%% error further off",
                       mean * 1.0e6, error * 100.0));
    end
    beat_open = detector.captures > 0;
    beat_fd_off = !fd_now;
    beat_start_s = t;
    beat_charge = 0.0;
    beat_edges = 0;
    beat_error = error;
    beat_slip = slip;
  endtask

  task automatic data_edge(input real t, input real t_start, input real t_end, input real theta0,
                           input real freq);
    real theta, shift, x_ui, slip;
    theta = theta0 + freq * (t - t_start);
    if (align_first_edge) begin
      shift = -start_phase_ui * step_s * freq - theta;
      shift -= channel.floor_int(shift);
      ring.theta += shift;
      theta += shift;
      align_first_edge = 0;
    end

    note_fd(t);
    detector.on_edge(theta, freq);
    if (!detector.algebra_ok)
      fail($sformatf("PD sign disagrees with the nearest c90 crossing at ring phase %.4f", theta));
    x_ui = detector.phase_s / step_s;

    // one beat is a slip of one UI against the data
    slip = 2.0 * theta - t / step_s;
    if ($abs(slip - beat_slip) >= BEAT_SLIP_UI && t - beat_start_s >= BEAT_MIN_UI * step_s)
      close_beat(t, freq, slip);
    beat_edges++;
    fd_a = detector.fd_current();
    loop.summer_inputs(detector.pd_v, fd_a, t - t_start);

    phase_history[edges % PHASE_HISTORY] = x_ui;
    phase_sum_ui += x_ui;
    phase_running[edges % PHASE_HISTORY] = phase_sum_ui;
    clean_sum_ui += x_ui + edge_pattern_s / step_s;
    clean_running[edges % PHASE_HISTORY] = clean_sum_ui;
    edges++;
    window_edges++;
    // in LOCKED the phase is judged against where the DAC's current sets it
    window_sum_ui += x_ui - detector.phase_for(-loop.dac_a) / step_s;
  endtask

  task automatic sample(input real crossing_s, input bit even);
    real t, shift, position, offset;
    bit value;
    int k;
    t = sampler.instant(crossing_s, even, step_s);
    shift = sj_ui_pp != 0.0 ? sj_shift(t) : 0.0;
    if (channel.newest < (t - shift) / step_s + 2)
      send_up_to(int'((t - shift) / step_s) + LOOKAHEAD_BITS);
    value = sampler.decide(channel.level_at(t - shift));
    deser.recent = {deser.recent[3:0], value};
    samples++;

    position = (t - shift - eye_centre) / step_s;
    k = int'(position);
    offset = position - k;
    if (k >= 0) begin
      bits_checked++;
      // a skipped or repeated bit is a slip, counted as an error
      if (value != channel.codes[k % channel.HISTORY][0]
          || (last_sampled >= 0 && k != last_sampled + 1))
        bit_errors++;
      last_sampled = k;
      if (offset_count == 0 || offset < offset_min_ui)
        offset_min_ui = offset;
      if (offset_count == 0 || offset > offset_max_ui)
        offset_max_ui = offset;
      offset_count++;
      offset_sum_ui += offset;
      offset_square_ui += offset * offset;
      if (sample_handle != 0)
        $fdisplay(sample_handle, "%0d %0d %.6f", k, even, offset);
    end
  endtask

  // An unknown input keeps the last known value.
  task automatic read_inputs();
    if (^band === 1'bx) begin
      if (band_known)
        fail("band is unknown after it was driven");
    end else begin
      band_known = 1;
      band_code = band;
    end
    if (^cen !== 1'bx)
      cen_code = cen;
    if (^{dac_s, dac} !== 1'bx) begin
      dac_sign = dac_s;
      dac_code = dac;
    end
    if (^hold !== 1'bx)
      hold_now = hold;
    if (^fd_en !== 1'bx)
      fd_now = fd_en;
    locked_now = locked === 1'b1;
    if (!locked_now)
      jump_mask = 0;
  endtask

  task automatic check_windows();
    real block_freq, mean;
    if (steps % BLOCK_UI == 0) begin
      block_freq = (ring.theta - block_theta) / (BLOCK_UI * step_s);
      if (locked_now && !jump_mask && !deser.stuck && $abs(block_freq / target_hz - 1.0) > FREQ_LIMIT)
        fail($sformatf("ring at %.4f GHz in LOCKED", block_freq * 1.0e-9));
      block_theta = ring.theta;
    end
    if (steps % WINDOW_UI == 0) begin
      mean = window_edges > 0 ? window_sum_ui / window_edges : 0.0;
      if (locked_now && !jump_mask && !deser.stuck && $abs(mean) > PHASE_LIMIT_UI)
        fail($sformatf("mean phase error %.3f UI over the last window in LOCKED", mean));
      window_edges = 0;
      window_sum_ui = 0.0;
    end
  endtask

  // STEP

  task automatic step();
    real t, t_end, now_s, vctrl_mid, theta0, theta1, event_s;
    int first_quarter, last_quarter;

    t = steps * step_s;
    t_end = t + step_s;
    now_s = $realtime * 1.0e-12;
    read_inputs();
    if (steps == jump_ui)
      jump_frequency(jump_pct);

    // mid-step vctrl, extrapolated from the last step
    vctrl_mid = loop.vctrl_v + 0.5 * (loop.vctrl_v - vctrl_before);
    if (vctrl_mid < loop.vctrl_min_v)
      vctrl_mid = loop.vctrl_min_v;
    if (vctrl_mid > loop.vctrl_max_v)
      vctrl_mid = loop.vctrl_max_v;
    vctrl_before = loop.vctrl_v;
    freq_hz = ring.frequency(band_code, cen_code, vctrl_mid);

    note_fd(t);
    if (!fd_now)
      beat_fd_off = 1;
    detector.fd_enable = fd_now;
    fd_a = detector.fd_current();
    loop.begin_step(hold_now, loop.dac_current(dac_sign, dac_code));
    loop.summer_inputs(detector.pd_v, fd_a, 0.0);

    // data edges at the detector pins
    forever begin
      find_edge(t_end);
      if (!edge_pending || edge_time_s >= t_end)
        break;
      data_edge(edge_time_s < t ? t : edge_time_s, t, t_end, ring.theta, freq_hz);
      edge_pending = 0;
    end

    // ring quarter-cycle events: c90 rising, c0 falling, c90 falling, c0 rising
    theta0 = ring.theta;
    theta1 = theta0 + freq_hz * step_s;
    first_quarter = channel.floor_int(4.0 * theta0) + 1;
    last_quarter = channel.floor_int(4.0 * theta1);
    for (int k = first_quarter; k <= last_quarter; k++) begin
      event_s = t + (0.25 * k - theta0) / freq_hz;
      case (k % 4)
        0: sample(event_s, 0);
        2: sample(event_s, 1);
        3: deser.c0_rise(event_s - now_s > 0.0 ? event_s - now_s : 0.0);
        default: ;
      endcase
    end
    ring.advance(freq_hz, step_s);
    loop.end_step();

    if (wave_handle != 0 && steps >= wave_first && steps < wave_last)
      for (int m = 0; m < channel.GRID; m++)
        $fdisplay(wave_handle, "%.6e %.6e", t + m * step_s / channel.GRID,
                  channel.level_at_point(steps * channel.GRID + m));
  endtask

  initial begin
    configure();
    forever begin
      step();
      steps++;
      check_windows();
      -> stepped;
      #(steps * step_s * 1.0e12 - $realtime);
    end
  end
endmodule
