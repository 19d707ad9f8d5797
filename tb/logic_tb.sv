// Self-checking testbench of rx_logic with its loops closed around the slice model, one case a run.
`timescale 1ps/1fs

module logic_tb;
  localparam real REF_HALF_PS = 1000.0;    // 500 MHz
  localparam int  RESET_CYCLES = 8;
  localparam int  WINDOW_CYCLES = 300;     // one frequency window of the logic with its handshakes
  localparam int  WINDOW_MIN_CYCLES = 280; // counted, settling and flush cycles of a window
  localparam int  TRACK_WINDOWS = 16;
  localparam int  LOCK_LIMIT = 24 * WINDOW_CYCLES;
  localparam int  BRINGUP_LIMIT = 24000;   // band search, centring and TRACK time-outs
  localparam int  SETTLED_UI = 4096;
  localparam real FREQ_LIMIT = 0.001;
  localparam real START_OFFSET = 0.06;
  localparam real NO_BAND_MARGIN = 0.03;   // of the nearest band from the target
  localparam real LOW_RANGE_MARGIN = 0.03; // normal band 0 over the target in the low-range case
  localparam real NO_SPARE_RATIO = 0.995;  // low band 0 against the target when it has no spare
  localparam int  LOW_RANGE = 16;          // band code of low band 0
  localparam int  NOREF_WORDS = 72;        // 64 quiet words, the heartbeat synchroniser and flops
  localparam int  STOPPED_WORDS = 256;
  localparam int  LOSS_JUMPS = 8;
  localparam real JUMP_PCT = 10.0;
  localparam int  MAX_UI = 400000;         // runaway guard of one case
  localparam int  SCAN_DWELL = 64;         // words a code
  localparam int  SCAN_CODE_CYCLES = 256 + SCAN_DWELL + 64;  // settling, one word a cycle, handshakes
  localparam int  SCAN_CODES = 32;
  localparam int  MAX_REASONS = 4;

  localparam logic [7:0] CTRL = 8'h00, STATUS = 8'h04, BAND = 8'h08, CENTRE = 8'h0C, DAC = 8'h10;
  localparam logic [7:0] ERRORS = 8'h14, BITS = 8'h18, SCAN_CFG = 8'h1C, SCAN_EDGES = 8'h20;
  localparam logic [7:0] SCAN_COUNT = 8'h40;
  localparam logic [31:0] CTRL_START = 32'h1, CTRL_PRBS31 = 32'h2, CTRL_SCAN = 32'h4;
  localparam logic [31:0] CTRL_FD_KEEP = 32'h8;

  localparam logic [2:0] CENTRING = 3'd2, TRACK = 3'd3, LOCKED = 3'd4, FAIL = 3'd5;
  localparam logic [2:0] CAUSE_NONE = 3'd0, CAUSE_NOBAND = 3'd1, CAUSE_NOREF = 3'd2;
  localparam logic [2:0] CAUSE_TRACK = 3'd5;

  // REFERENCE AND REGISTER PORT
  logic        ref_clk = 1'b0;
  bit          ref_running = 1;
  logic        rst_n = 1'b0;
  logic        reg_wr = 1'b0;
  logic        reg_rd = 1'b0;
  logic [7:0]  reg_addr = '0;
  logic [31:0] reg_wdata = '0;
  logic [31:0] reg_rdata;
  logic [31:0] ctrl_value = '0;            // last CTRL write

  // LOGIC OUTPUTS
  logic [4:0]  band;
  logic [4:0]  cen;
  logic        dac_s;
  logic [4:0]  dac;
  logic        hold;
  logic        fd_en;
  logic        word_clk;
  logic [15:0] word;
  logic        locked;
  logic        fail;
  logic [2:0]  fail_cause;

  // SLICE
  logic        clk2g;
  logic [3:0]  dout;

  always #(REF_HALF_PS) if (ref_running) ref_clk = !ref_clk;

  rx_logic rx (
    .ref_clk (ref_clk),
    .rst_n (rst_n),
    .clk2g (clk2g),
    .dout (dout),
    .reg_wr (reg_wr),
    .reg_rd (reg_rd),
    .reg_addr (reg_addr),
    .reg_wdata (reg_wdata),
    .reg_rdata (reg_rdata),
    .band (band),
    .cen (cen),
    .dac_s (dac_s),
    .dac (dac),
    .hold (hold),
    .fd_en (fd_en),
    .word_clk (word_clk),
    .word (word),
    .locked (locked),
    .fail (fail),
    .fail_cause (fail_cause)
  );

  slice_model slice (
    .band (band),
    .cen (cen),
    .dac_s (dac_s),
    .dac (dac),
    .hold (hold),
    .fd_en (fd_en),
    .locked (locked),
    .clk2g (clk2g),
    .dout (dout)
  );

  // CHECKS

  string case_name = "";
  int    case_failures = 0;
  int    checks = 0;
  string reasons = "";
  int    assertions_before = 0;

  // Case lines are read by the runner, so an equals sign never appears in them.
  function automatic string plain(input string text);
    string result;
    result = text;
    for (int k = 0; k < result.len(); k++)
      if (result[k] == "=" || result[k] == "\n")
        result[k] = ":";
    return result;
  endfunction

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      case_failures++;
      $display("check failed at %.3f ns: %s", $realtime * 1.0e-3, plain(what));
      if (case_failures == 1)
        reasons = plain(what);
      else if (case_failures <= MAX_REASONS)
        reasons = {reasons, "; ", plain(what)};
    end
  endtask

  // REGISTER ACCESS

  task automatic reg_write(input logic [7:0] address, input logic [31:0] data);
    @(negedge ref_clk);
    reg_wr = 1'b1;
    reg_addr = address;
    reg_wdata = data;
    if (address == CTRL)
      ctrl_value = data;
    @(negedge ref_clk);
    reg_wr = 1'b0;
  endtask

  task automatic reg_read(input logic [7:0] address, output logic [31:0] data);
    @(negedge ref_clk);
    reg_rd = 1'b1;
    reg_addr = address;
    @(negedge ref_clk);
    reg_rd = 1'b0;
    data = reg_rdata;
  endtask

  // MONITORS
  // Sampled on the falling reference edge, half a cycle after the sequencer's outputs move together.

  bit    monitoring = 0;
  logic [2:0] state_now;
  bit    no_reference;                     // fail with NO_REF, which needs no FAIL state
  logic [2:0] state_last = 3'd7;
  string visits = "";
  bit    hold_bad = 0, fd_bad = 0, dac_bad = 0, flag_bad = 0, unknown_bad = 0;
  string hold_note, fd_note, dac_note, flag_note, unknown_note;
  int    track_cycles = 0;
  int    track_dac_cycles = 0;
  int    locked_exits = 0;
  real   hold_fall_ps = -1.0;
  real   lock_rise_ps = -1.0;
  int    dac_low = 0, dac_high = 0;        // signed codes seen at the DAC outputs
  bit    keep_last = 0;
  int    keep_settle = 0;                  // cycles until a CTRL.fd_keep write reaches fd_en

  function automatic int signed_code(input logic sign, input logic [4:0] magnitude);
    return sign ? int'(magnitude) : -int'(magnitude);
  endfunction

  // $isunknown in Icarus can report a known concatenation as unknown, so the reduction is used.
  function automatic bit unknown(input logic [127:0] value);
    return (^value) === 1'bx;
  endfunction

  // The summer's current flows through the hold switch, so vctrl sits a few mV off hold_v
  // while the centring code is searched, and moves by about 3 mV whenever the walking PD
  // output swings between its ends. The code is judged at the mean vctrl over the last
  // frequency window before centring ends, the window that decided the code's last bit.
  real centre_vctrl = 0.0;
  real centre_samples [0:WINDOW_CYCLES-1];
  int  centre_count = 0;

  function automatic real centre_window_mean();
    real sum;
    int  kept;
    sum = 0.0;
    kept = centre_count < WINDOW_CYCLES ? centre_count : WINDOW_CYCLES;
    for (int k = 0; k < kept; k++)
      sum += centre_samples[k];
    return kept > 0 ? sum / kept : 0.0;
  endfunction

  always @(negedge ref_clk)
    if (monitoring) begin
      state_now = rx.state_code;
      if (state_now == CENTRING) begin
        centre_samples[centre_count % WINDOW_CYCLES] = slice.loop.vctrl_v;
        centre_count++;
        centre_vctrl = centre_window_mean();
      end
      if (state_now !== state_last) begin
        visits = {visits, $sformatf("%0d", state_now)};
        if (state_last == LOCKED)
          locked_exits++;
        state_last = state_now;
      end

      if (!hold_bad && hold !== !(state_now == TRACK || state_now == LOCKED)) begin
        hold_bad = 1;
        hold_note = $sformatf("hold %b in state %0d at %.3f ns", hold, state_now, $realtime * 1.0e-3);
      end
      if (ctrl_value[3] !== keep_last) begin
        keep_last = ctrl_value[3];
        keep_settle = 3;
      end else if (keep_settle > 0) begin
        keep_settle--;
      end
      if (!fd_bad && !(state_now == LOCKED && keep_settle > 0)
          && fd_en !== (state_now == TRACK || (state_now == LOCKED && keep_last))) begin
        fd_bad = 1;
        fd_note = $sformatf("fd_en %b in state %0d at %.3f ns", fd_en, state_now, $realtime * 1.0e-3);
      end
      if (!dac_bad && state_now != LOCKED && {dac_s, dac} !== 6'd0) begin
        dac_bad = 1;
        dac_note = $sformatf("DAC %b/%0d in state %0d at %.3f ns", dac_s, dac, state_now,
                             $realtime * 1.0e-3);
      end
      no_reference = fail === 1'b1 && fail_cause == CAUSE_NOREF;
      if (!flag_bad && (locked !== (state_now == LOCKED)
                        || (fail !== (state_now == FAIL) && !no_reference)
                        || (fail === 1'b0 && fail_cause !== CAUSE_NONE))) begin
        flag_bad = 1;
        flag_note = $sformatf("locked %b fail %b cause %0d in state %0d at %.3f ns", locked, fail,
                              fail_cause, state_now, $realtime * 1.0e-3);
      end

      if (state_now == TRACK) begin
        track_cycles++;
        if ({dac_s, dac} !== 6'd0)
          track_dac_cycles++;
      end
      if (state_now == LOCKED && !unknown({dac_s, dac})) begin
        if (signed_code(dac_s, dac) < dac_low)
          dac_low = signed_code(dac_s, dac);
        if (signed_code(dac_s, dac) > dac_high)
          dac_high = signed_code(dac_s, dac);
      end
    end

  // Checked every UI, so that a stopped reference is covered too.
  always @(slice.stepped)
    if (monitoring && !unknown_bad
        && unknown({reg_rdata, band, cen, dac_s, dac, hold, fd_en, word_clk, word, locked, fail,
                    fail_cause}))
    begin
      unknown_bad = 1;
      unknown_note = $sformatf("unknown output at %.3f ns", $realtime * 1.0e-3);
    end

  // Optional trace, one line every TRACE_UI.
  localparam int TRACE_UI = 256;
  int  trace = 0;
  real trace_cycles = 0.0;
  real trace_error;

  always @(slice.stepped)
    if (trace != 0 && slice.steps % TRACE_UI == 0) begin
      trace_error = (slice.cycles() - trace_cycles) / (TRACE_UI * slice.step_s * slice.target_hz) - 1.0;
      $fdisplay(trace, "%.3f %0d %0d %0d %0d %.5f %.4f", $realtime * 1.0e-3, rx.state_code, band, cen,
                signed_code(dac_s, dac), slice.vctrl_v(), 100.0 * trace_error);
      trace_cycles = slice.cycles();
    end

  always @(negedge hold)
    hold_fall_ps = $realtime;

  always @(posedge locked)
    lock_rise_ps = $realtime;

  always @(slice.stepped)
    if (slice.steps >= MAX_UI) begin
      check(0, $sformatf("case ran past its limit of %0d UI", MAX_UI));
      finish_case();
      $finish;
    end

  task automatic reset_logic();
    rst_n = 1'b0;
    repeat (RESET_CYCLES) @(posedge ref_clk);
    @(negedge ref_clk);
    rst_n = 1'b1;
    repeat (RESET_CYCLES) @(posedge ref_clk);
    monitoring = 1;
  endtask

  // WAITS
  // Every wait is bounded by a count of reference cycles, words or UI.

  task automatic wait_ui(input int count);
    repeat (count) @(slice.stepped);
  endtask

  task automatic wait_cycles(input int count);
    repeat (count) @(posedge ref_clk);
  endtask

  task automatic wait_state(input logic [2:0] target, input int limit, output int used);
    used = 0;
    while (rx.state_code !== target && used < limit) begin
      @(posedge ref_clk);
      used++;
    end
  endtask

  task automatic wait_status(input int bit_index, input int limit, output logic [31:0] status);
    int used;
    used = 0;
    reg_read(STATUS, status);
    while (status[bit_index] !== 1'b1 && used < limit) begin
      wait_cycles(8);
      used += 10;
      reg_read(STATUS, status);
    end
  endtask

  // MODEL TABLE

  function automatic real held_frequency(input int band_code, input int cen_code);
    return slice.ring.frequency(band_code, cen_code, slice.loop.hold_v);
  endfunction

  // Band and centring code whose frequency at the held vctrl lies nearest ratio times the target.
  task automatic codes_for(input real ratio, output int band_code, output int cen_code);
    real best, distance;
    best = -1.0;
    for (int b = 0; b < 16; b++)
      for (int c = 0; c < 32; c++) begin
        distance = $ln(held_frequency(b, c) / (ratio * slice.target_hz));
        if (distance < 0.0)
          distance = -distance;
        if (best < 0.0 || distance < best) begin
          best = distance;
          band_code = b;
          cen_code = c;
        end
      end
  endtask

  // Ring frequency error over a count of UI.
  task automatic ring_error(input int count, output real error);
    real cycles;
    cycles = slice.cycles();
    wait_ui(count);
    error = (slice.cycles() - cycles) / (count * slice.step_s) / slice.target_hz - 1.0;
  endtask

  // COMMON STEPS

  task automatic override_codes(input int band_code, input int cen_code);
    reg_write(BAND, (32'(band_code % 16) << 4) | (32'(band_code / 16) << 13) | 32'h100);
    reg_write(CENTRE, (32'(cen_code) << 8) | 32'h10000);
  endtask

  // Start with the codes for a ratio of the target and wait for LOCKED; true when it came.
  task automatic lock_at(input real ratio, input logic [31:0] control, output bit reached);
    int band_code, cen_code, used;
    codes_for(ratio, band_code, cen_code);
    override_codes(band_code, cen_code);
    reg_write(CTRL, control);
    wait_state(LOCKED, LOCK_LIMIT, used);
    reached = rx.state_code === LOCKED;
    check(reached, $sformatf("no LOCKED within %0d reference cycles of start, state %0d", LOCK_LIMIT,
                             rx.state_code));
  endtask

  task automatic check_status(input logic [2:0] state, input logic [2:0] cause, input string where);
    logic [31:0] status;
    reg_read(STATUS, status);
    check(status[2:0] == state,
          $sformatf("%s: STATUS state %0d, expected %0d", where, status[2:0], state));
    check(status[3] == (state == LOCKED), $sformatf("%s: STATUS lock bit %b", where, status[3]));
    check(status[4] == (state == FAIL), $sformatf("%s: STATUS fail bit %b", where, status[4]));
    check(status[7:5] == cause,
          $sformatf("%s: STATUS cause %0d, expected %0d", where, status[7:5], cause));
  endtask

  task automatic check_outputs(input logic expect_hold, input logic expect_fd, input int expect_dac,
                               input string where);
    check(hold === expect_hold, $sformatf("%s: hold %b, expected %b", where, hold, expect_hold));
    check(fd_en === expect_fd, $sformatf("%s: fd_en %b, expected %b", where, fd_en, expect_fd));
    check(!unknown({dac_s, dac}) && signed_code(dac_s, dac) == expect_dac,
          $sformatf("%s: DAC outputs %b/%0d, expected code %0d", where, dac_s, dac, expect_dac));
  endtask

  task automatic check_dac_register(input int expected, input string where);
    logic [31:0] value;
    int code;
    reg_read(DAC, value);
    code = signed_code(value[5], value[4:0]);
    check(code == expected, $sformatf("%s: DAC register %0d, expected %0d", where, code, expected));
  endtask

  function automatic logic [31:0] dac_word(input int code);
    return code > 0 ? 32'h20 | 32'(code) : 32'(-code);
  endfunction

  task automatic check_settled(input string where);
    real error;
    ring_error(SETTLED_UI, error);
    check(error < FREQ_LIMIT && error > -FREQ_LIMIT,
          $sformatf("%s: ring %.3f%% off the target over %0d UI", where, 100.0 * error, SETTLED_UI));
  endtask

  // Error and bit counts over a count of reference cycles, from a clear.
  task automatic count_errors(input int cycles, output logic [31:0] errors, output logic [31:0] bits);
    reg_write(ERRORS, 32'h0);
    wait_cycles(cycles);
    reg_read(ERRORS, errors);
    reg_read(BITS, bits);
  endtask

  // 16 bits a reference cycle, less the count read-back delay.
  task automatic check_bits(input logic [31:0] bits, input int cycles, input string where);
    check(bits >= 16 * (cycles - 32) && bits <= 16 * (cycles + 8),
          $sformatf("%s: BITS %0d over %0d reference cycles", where, bits, cycles));
  endtask

  task automatic check_visits(input string expected);
    check(visits == expected, $sformatf("states visited %s, expected %s", visits, expected));
  endtask

  // Lock from a start 6% off the target: through TRACK to LOCKED, latency from hold release.
  task automatic lock_from(input real ratio, input string figure);
    bit reached;
    real start_error, offset, latency_us;
    int used;
    int band_code, cen_code;

    codes_for(ratio, band_code, cen_code);
    start_error = held_frequency(band_code, cen_code) / slice.target_hz - 1.0;
    offset = ratio > 1.0 ? start_error : -start_error;
    check(offset > START_OFFSET - 0.01 && offset < START_OFFSET + 0.01,
          $sformatf("start %.2f%% off the target at band %0d code %0d", 100.0 * start_error, band_code,
                    cen_code));
    override_codes(band_code, cen_code);
    reg_write(CTRL, CTRL_START);
    wait_state(TRACK, LOCK_LIMIT, used);
    check(hold === 1'b0 && hold_fall_ps >= 0.0, "hold not released in TRACK");
    wait_state(LOCKED, LOCK_LIMIT, used);
    reached = rx.state_code === LOCKED;
    check(reached, $sformatf("no LOCKED within %0d reference cycles of TRACK, state %0d", LOCK_LIMIT,
                             rx.state_code));
    if (reached) begin
      latency_us = (lock_rise_ps - hold_fall_ps) * 1.0e-6;
      $display("%s = %.4f", figure, latency_us);
      check(lock_rise_ps > hold_fall_ps
            && lock_rise_ps - hold_fall_ps < TRACK_WINDOWS * WINDOW_CYCLES * 2.0 * REF_HALF_PS,
            $sformatf("declared-lock latency %.3f us, TRACK time-out about %0d reference cycles",
                      latency_us, TRACK_WINDOWS * WINDOW_CYCLES));
      wait_cycles(4);
      check_outputs(1'b0, 1'b0, 0, "after lock");
      check_status(LOCKED, CAUSE_NONE, "after lock");
      check_settled("after lock");
      check(rx.state_code === LOCKED, "lock lost within one window");
    end
    check_visits("01234");
  endtask

  // CASES

  task automatic case_lock_fast();
    lock_from(1.0 + START_OFFSET, "lock_latency_fast_us");
  endtask

  task automatic case_lock_slow();
    lock_from(1.0 - START_OFFSET, "lock_latency_slow_us");
  endtask

  // Start and wait for LOCKED through every state of the bring-up.
  task automatic bring_up(output bit reached);
    int used;
    reg_write(CTRL, CTRL_START);
    wait_state(LOCKED, BRINGUP_LIMIT, used);
    check(rx.state_code === LOCKED,
          $sformatf("no LOCKED within %0d reference cycles, state %0d cause %0d", BRINGUP_LIMIT,
                    rx.state_code, fail_cause));
    check_visits("01234");
    reached = rx.state_code === LOCKED;
  endtask

  // Whole bring-up with PRBS7, band and centring code against the model's table.
  task automatic case_bringup();
    int expected_band, alternative_band, expected_cen;
    bit reached;
    logic [31:0] value, errors, bits;
    real low, high, target, product;

    target = slice.target_hz;
    // The search runs at the middle code, and it keeps the lower of the bracketing pair when the
    // product of their counts is at least the target squared.
    expected_band = -1;
    alternative_band = -1;
    for (int b = 1; b < 16 && expected_band < 0; b++)
      if (held_frequency(b - 1, 16) <= target && held_frequency(b, 16) > target) begin
        low = held_frequency(b - 1, 16);
        high = held_frequency(b, 16);
        product = low * high / (target * target);
        expected_band = product >= 1.0 ? b - 1 : b;
        if (product > 0.998 && product < 1.002)
          alternative_band = expected_band == b ? b - 1 : b;
      end
    check(expected_band >= 0, "no band of the model's table brackets the target");

    bring_up(reached);
    if (!reached)
      return;

    reg_read(BAND, value);
    check(value[3:0] == expected_band || value[3:0] == alternative_band,
          $sformatf("band found %0d, the table brackets the target with band %0d", value[3:0],
                    expected_band));
    check(value[12] === 1'b0 && value[14] === 1'b0,
          $sformatf("BAND range bit %b and no-spare bit %b in the normal range", value[12], value[14]));
    check(band === {1'b0, value[3:0]}, $sformatf("band output %0d against found %0d", band, value[3:0]));

    // largest code at or under the target, or a neighbour that one count of quantisation can give
    expected_cen = 0;
    for (int c = 0; c < 32; c++)
      if (slice.ring.frequency(value[3:0], c, centre_vctrl) <= target)
        expected_cen = c;
    reg_read(CENTRE, value);
    low = target * (1.0 - 1.0 / 1024);
    high = target * (1.0 + 1.0 / 1024);
    check(value[4:0] == expected_cen
          || (value[4:0] == expected_cen + 1
              && slice.ring.frequency(band, expected_cen + 1, centre_vctrl) <= high)
          || (value[4:0] == expected_cen - 1
              && slice.ring.frequency(band, expected_cen, centre_vctrl) >= low),
          $sformatf("centring code found %0d, the table gives %0d", value[4:0], expected_cen));
    check(cen === value[4:0], $sformatf("cen output %0d against found %0d", cen, value[4:0]));
    $display("bring-up: band %0d and code %0d found, the table gives band %0d and code %0d", band, cen,
             expected_band, expected_cen);

    check_outputs(1'b0, 1'b0, 0, "after lock");
    check_status(LOCKED, CAUSE_NONE, "after lock");
    reg_read(STATUS, value);
    check(value[11] === 1'b1, "checker not in sync after lock");
    count_errors(2 * WINDOW_CYCLES, errors, bits);
    check(errors == 0, $sformatf("%0d PRBS7 errors after lock", errors));
    check_bits(bits, 2 * WINDOW_CYCLES, "after lock");
    check_settled("after lock");
  endtask

  // Every band scaled to ratio times the target or beyond, at the middle code that the search uses.
  // From above it is low band 0 that must stay over the target, because the search goes on into
  // the low range.
  task automatic no_band_at(input real ratio);
    int used;
    real scale;
    scale = ratio * slice.target_hz / held_frequency(ratio > 1.0 ? LOW_RANGE : 15, 16);
    $display("ring scale %.4f", scale);
    slice.set_ring_scale(scale);
    reg_write(CTRL, CTRL_START);
    wait_state(FAIL, BRINGUP_LIMIT, used);
    check(rx.state_code === FAIL,
          $sformatf("no FAIL within %0d reference cycles, state %0d", BRINGUP_LIMIT, rx.state_code));
    wait_cycles(2 * WINDOW_CYCLES);
    check_status(FAIL, CAUSE_NOBAND, "ring scaled");
    check(fail === 1'b1 && fail_cause === CAUSE_NOBAND,
          $sformatf("fail %b cause %0d", fail, fail_cause));
    check_outputs(1'b1, 1'b0, 0, "in FAIL");
    check_visits("015");
  endtask

  task automatic case_no_band();
    no_band_at(1.0 - NO_BAND_MARGIN);
  endtask

  task automatic case_no_band_fast();
    no_band_at(1.0 + NO_BAND_MARGIN);
  endtask

  // Band that the search keeps in the low range at the middle code, as the sequencer decides it,
  // and its neighbour where the pair's product lies within the count's resolution of the target's
  // square; -1 when no pair brackets the target.
  task automatic low_range_band(output int expected, output int alternative);
    real low, high, product;
    expected = -1;
    alternative = -1;
    for (int b = LOW_RANGE + 1; b < LOW_RANGE + 16 && expected < 0; b++)
      if (held_frequency(b - 1, 16) <= slice.target_hz && held_frequency(b, 16) > slice.target_hz) begin
        low = held_frequency(b - 1, 16);
        high = held_frequency(b, 16);
        product = low * high / (slice.target_hz * slice.target_hz);
        expected = product >= 1.0 ? b - 1 : b;
        if (product > 0.998 && product < 1.002)
          alternative = expected == b ? b - 1 : b;
      end
  endtask

  // The ring scaled so that one band sits at ratio times the target at the middle code; the search
  // must leave the normal range for the low one, lock there, and flag a kept low band 0.
  task automatic low_range_at(input int scaled_band, input real ratio);
    int expected, alternative;
    bit reached;
    logic [31:0] value;
    real scale;

    scale = ratio * slice.target_hz / held_frequency(scaled_band, 16);
    $display("ring scale %.4f", scale);
    slice.set_ring_scale(scale);
    check(held_frequency(0, 16) > slice.target_hz,
          $sformatf("normal band 0 at %.4f GHz, not above the target", held_frequency(0, 16) * 1.0e-9));
    low_range_band(expected, alternative);
    check(expected >= 0, "no band of the model's low range brackets the target");

    bring_up(reached);
    if (!reached)
      return;

    reg_read(BAND, value);
    check(value[12] === 1'b1, "BAND range bit clear after a search in the low range");
    check(LOW_RANGE + value[3:0] == expected || LOW_RANGE + value[3:0] == alternative,
          $sformatf("low band %0d found, the table brackets the target with low band %0d", value[3:0],
                    expected - LOW_RANGE));
    check(value[14] === (value[3:0] == 4'd0),
          $sformatf("BAND no-spare bit %b with low band %0d kept", value[14], value[3:0]));
    check(band === {1'b1, value[3:0]}, $sformatf("band output %0d against found low band %0d", band,
                                                 value[3:0]));
    $display("low range: band %0d and code %0d found, the table gives band %0d", band, cen, expected);
    check_outputs(1'b0, 1'b0, 0, "after lock");
    check_status(LOCKED, CAUSE_NONE, "after lock");
    check_settled("after lock");
  endtask

  task automatic case_low_range();
    low_range_at(0, 1.0 + LOW_RANGE_MARGIN);
  endtask

  task automatic case_low_range_no_spare();
    low_range_at(LOW_RANGE, NO_SPARE_RATIO);
  endtask

  // The reference stops; fail and NO_REF must follow within the watchdog's count of words.
  task automatic stop_reference(input logic [2:0] state_at_stop);
    int words;
    bit raised, dropped;

    @(slice.stepped);
    ref_running = 0;
    words = 0;
    while (!(fail === 1'b1 && fail_cause === CAUSE_NOREF) && words < 4 * NOREF_WORDS) begin
      @(posedge word_clk);
      words++;
    end
    raised = fail === 1'b1 && fail_cause === CAUSE_NOREF;
    $display("no_ref_words = %0d", words);
    check(raised && words <= NOREF_WORDS,
          $sformatf("NO_REF after %0d words with the reference stopped, limit %0d", words, NOREF_WORDS));

    dropped = 0;
    repeat (STOPPED_WORDS) begin
      @(posedge word_clk);
      if (fail !== 1'b1 || fail_cause !== CAUSE_NOREF)
        dropped = 1;
    end
    check(!dropped, "fail or NO_REF dropped while the reference was stopped");

    // The sequencer must take the flag into FAIL once the reference runs again.
    ref_running = 1;
    dropped = 0;
    repeat (16 * 8) begin
      @(slice.stepped);
      if (fail !== 1'b1)
        dropped = 1;
    end
    check(!dropped, "fail dropped when the reference came back");
    check_status(FAIL, CAUSE_NOREF, "reference back");
    check_outputs(1'b1, 1'b0, 0, "reference back");
    if (state_at_stop == LOCKED)
      check_visits("012345");
    else
      check_visits("01235");
  endtask

  task automatic case_no_ref();
    bit reached;
    lock_at(1.0, CTRL_START, reached);
    wait_cycles(WINDOW_CYCLES);
    stop_reference(LOCKED);
  endtask

  task automatic case_no_ref_track();
    int used, band_code, cen_code;
    codes_for(1.0, band_code, cen_code);
    override_codes(band_code, cen_code);
    reg_write(CTRL, CTRL_START);
    wait_state(TRACK, LOCK_LIMIT, used);
    check(rx.state_code === TRACK, "no TRACK");
    wait_cycles(WINDOW_CYCLES / 2);
    stop_reference(TRACK);
  endtask

  // Deserialiser stuck at zero from the start: TRACK must time out, and the checker never report sync.
  task automatic case_stuck_zero();
    int used, band_code, cen_code, polls;
    logic [31:0] status;
    bit in_sync;

    slice.set_stuck(1);
    codes_for(1.0, band_code, cen_code);
    override_codes(band_code, cen_code);
    reg_write(CTRL, CTRL_START);
    in_sync = 0;
    polls = 0;
    status = '0;
    while (status[2:0] != FAIL && polls < LOCK_LIMIT / 10) begin
      wait_cycles(8);
      reg_read(STATUS, status);
      if (status[11])
        in_sync = 1;
      polls++;
    end
    check(!in_sync, "checker reported sync on stuck data");
    check(lock_rise_ps < 0.0, "LOCKED declared on stuck data");
    check_status(FAIL, CAUSE_TRACK, "stuck data");
    check_outputs(1'b1, 1'b0, 0, "in FAIL");
    check(track_cycles >= TRACK_WINDOWS * WINDOW_MIN_CYCLES,
          $sformatf("TRACK time-out after %0d reference cycles", track_cycles));
    check_visits("01235");
  endtask

  // Deserialiser stuck at zero in LOCKED: errors at every word, sync lost, lock kept.
  task automatic case_stuck_locked();
    bit reached;
    logic [31:0] status, errors, bits;
    lock_at(1.0, CTRL_START, reached);
    if (!reached)
      return;
    wait_cycles(WINDOW_CYCLES);
    slice.set_stuck(1);
    wait_cycles(64);
    count_errors(2 * WINDOW_CYCLES, errors, bits);
    check(errors == bits && bits > 0, $sformatf("%0d errors in %0d stuck bits", errors, bits));
    check_bits(bits, 2 * WINDOW_CYCLES, "stuck data");
    reg_read(STATUS, status);
    check(status[11] === 1'b0, "checker still in sync on stuck data");
    check_status(LOCKED, CAUSE_NONE, "stuck data");
    check_visits("01234");
  endtask

  task automatic case_prbs31();
    bit reached;
    logic [31:0] status, errors, bits;
    slice.select_source("prbs31");
    lock_at(1.0, CTRL_START | CTRL_PRBS31, reached);
    if (!reached)
      return;
    reg_read(STATUS, status);
    check(status[11] === 1'b1, "checker not in sync on PRBS31");
    count_errors(4 * WINDOW_CYCLES, errors, bits);
    check(errors == 0, $sformatf("%0d PRBS31 errors after sync", errors));
    check_bits(bits, 4 * WINDOW_CYCLES, "PRBS31");
    check_outputs(1'b0, 1'b0, 0, "PRBS31");

    // FD kept on in LOCKED, then off again
    reg_write(CTRL, CTRL_START | CTRL_PRBS31 | CTRL_FD_KEEP);
    wait_cycles(4);
    check_outputs(1'b0, 1'b1, 0, "fd_keep set");
    count_errors(2 * WINDOW_CYCLES, errors, bits);
    check(errors == 0, $sformatf("%0d PRBS31 errors with the FD kept on", errors));
    reg_write(CTRL, CTRL_START | CTRL_PRBS31);
    wait_cycles(4);
    check_outputs(1'b0, 1'b0, 0, "fd_keep cleared");
    check(locked_exits == 0, "LOCKED left with the FD kept on");
    check_status(LOCKED, CAUSE_NONE, "PRBS31");
    check_visits("01234");
  endtask

  // Payload after lock: errors count up, and only frequency windows may end the lock.
  task automatic case_payload();
    bit reached;
    logic [31:0] errors, bits, later;
    lock_at(1.0, CTRL_START, reached);
    if (!reached)
      return;
    slice.select_source("payload");
    count_errors(2 * WINDOW_CYCLES, errors, bits);
    check(errors > bits / 4, $sformatf("%0d errors in %0d payload bits", errors, bits));
    wait_cycles(2 * WINDOW_CYCLES);
    reg_read(ERRORS, later);
    check(later > errors, $sformatf("errors stopped at %0d on payload", later));
    wait_cycles(2 * WINDOW_CYCLES);
    check_status(LOCKED, CAUSE_NONE, "payload");
    check_outputs(1'b0, 1'b0, 0, "payload");
    check_visits("01234");
  endtask

  // Margin scan from -31 to +31 in steps of two, 32 codes.
  task automatic start_scan();
    reg_write(SCAN_CFG, (32'(SCAN_DWELL) << 20) | (32'd2 << 16) | (32'd31 << 8) | 32'(6'h21));
    reg_write(CTRL, ctrl_value | CTRL_SCAN);
  endtask

  // EYE CLOSURE FOR THE SCAN
  // The DAC moves the lock point only as far as the PD's averaged characteristic reaches, well inside an
  // open eye, and horizontal jitter that closes the eye widens that characteristic too. So only the
  // sampling instant is moved, alternating between two skews that leave half the DAC's reach to each eye
  // edge. The edges and the reach are measured on the model first.
  localparam int  CLOSURE_UI = 32;         // UI at each skew
  localparam int  EYE_STEPS = 7;
  localparam int  EYE_CYCLES = 128;
  localparam int  PHASE_UI = 2048;
  localparam real SCAN_SJ_HZ = 1.37e9;     // above the loop bandwidth, widens the PD's characteristic
  localparam real SCAN_SJ_UI_PP = 0.2;

  bit  closing = 0;
  real skew_high = 0.0, skew_low = 0.0;

  always @(slice.stepped)
    if (closing && slice.steps % CLOSURE_UI == 0)
      slice.set_sampler((slice.steps / CLOSURE_UI) % 2 ? skew_high : skew_low, 0.0, 0.0);

  // Mean edge phase (UI) over a count of UI.
  task automatic edge_phase(input int count, output real phase);
    real sum;
    int  edges;
    sum = slice.phase_sum_ui;
    edges = slice.edges;
    wait_ui(count);
    phase = slice.edges > edges ? (slice.phase_sum_ui - sum) / (slice.edges - edges) : 0.0;
  endtask

  task automatic errors_at_skew(input real skew, output int errors);
    logic [31:0] counted, bits;
    slice.set_sampler(skew, 0.0, 0.0);
    wait_cycles(8);
    count_errors(EYE_CYCLES, counted, bits);
    errors = counted;
  endtask

  // Smallest skew (UI) towards one side at which errors appear, by bisection within half a UI.
  task automatic eye_edge(input real side, output real position, output bit found);
    real low, high, middle;
    int  errors_inside, errors_outside, errors;
    errors_at_skew(0.0, errors_inside);
    errors_at_skew(0.5 * side, errors_outside);
    found = errors_inside == 0 && errors_outside > 0;
    low = 0.0;
    high = 0.5;
    for (int step = 0; step < EYE_STEPS; step++) begin
      middle = 0.5 * (low + high);
      errors_at_skew(side * middle, errors);
      if (errors > 0)
        high = middle;
      else
        low = middle;
    end
    position = low;
    slice.set_sampler(0.0, 0.0, 0.0);
  endtask

  task automatic case_scan_edges();
    bit reached, found_high, found_low;
    int centre, outer_left, outer_right, inner_left, inner_right;
    logic [31:0] status, edges, value;
    int counts [SCAN_CODES];
    int register_code;
    real phase_zero, phase_plus, phase_minus;
    real edge_high, edge_low, reach_up, reach_down;

    register_code = 3;
    lock_at(1.0, CTRL_START, reached);
    if (!reached)
      return;
    slice.set_jitter(0.0, SCAN_SJ_HZ, SCAN_SJ_UI_PP);

    edge_phase(PHASE_UI, phase_zero);
    reg_write(DAC, dac_word(31));
    wait_cycles(256);
    edge_phase(PHASE_UI, phase_plus);
    reg_write(DAC, dac_word(-31));
    wait_cycles(256);
    edge_phase(PHASE_UI, phase_minus);
    reg_write(DAC, dac_word(0));
    wait_cycles(256);
    reach_up = (phase_plus > phase_minus ? phase_plus : phase_minus) - phase_zero;
    reach_down = phase_zero - (phase_plus < phase_minus ? phase_plus : phase_minus);
    eye_edge(1.0, edge_high, found_high);
    eye_edge(-1.0, edge_low, found_low);
    $display("scan eye: edges %.4f and %.4f UI, DAC reach %.4f and %.4f UI", -edge_low, edge_high,
             -reach_down, reach_up);
    check(found_high && found_low, "eye edges not found within half a UI of the sampling instant");
    check(reach_up > 0.01 && reach_down > 0.01,
          $sformatf("DAC reach %.4f and %.4f UI at the end codes", -reach_down, reach_up));
    skew_high = edge_high - 0.5 * reach_up;
    skew_low = -(edge_low - 0.5 * reach_down);
    closing = 1;
    reg_write(DAC, dac_word(register_code));
    wait_cycles(WINDOW_CYCLES);

    dac_low = 0;
    dac_high = 0;
    start_scan();
    wait_status(9, SCAN_CODES * SCAN_CODE_CYCLES + 4 * WINDOW_CYCLES, status);
    check(status[9] === 1'b1 && status[8] === 1'b0 && status[10] === 1'b0,
          $sformatf("scan busy %b done %b aborted %b", status[8], status[9], status[10]));
    check(status[2:0] == LOCKED, $sformatf("state %0d after the scan", status[2:0]));
    check(dac_low == -31 && dac_high == 31,
          $sformatf("scan drove the DAC from %0d to %0d", dac_low, dac_high));

    for (int n = 0; n < SCAN_CODES; n++) begin
      reg_read(SCAN_COUNT + 8'(4 * n), value);
      counts[n] = value[15:0];
    end
    $write("scan counts:");
    for (int n = 0; n < SCAN_CODES; n++)
      $write(" %0d", counts[n]);
    $write("\n");

    reg_read(SCAN_EDGES, edges);
    check(edges[6] === 1'b1 && edges[14] === 1'b1,
          $sformatf("edges reached left %b right %b", edges[6], edges[14]));
    check($signed(edges[5:0]) < 0 && $signed(edges[13:8]) > 0,
          $sformatf("edges at codes %0d and %0d", $signed(edges[5:0]), $signed(edges[13:8])));

    // codes -1 and +1 sit at indices 15 and 16
    centre = counts[15] + counts[16];
    outer_left = counts[0] + counts[1] + counts[2] + counts[3];
    outer_right = counts[28] + counts[29] + counts[30] + counts[31];
    inner_left = counts[8] + counts[9] + counts[10] + counts[11];
    inner_right = counts[20] + counts[21] + counts[22] + counts[23];
    check(counts[0] > 0 && counts[31] > 0,
          $sformatf("end codes counted %0d and %0d", counts[0], counts[31]));
    check(outer_left > inner_left && inner_left >= centre && outer_right > inner_right
          && inner_right >= centre,
          $sformatf("counts do not rise towards the ends: %0d %0d %0d %0d %0d", outer_left, inner_left,
                    centre, inner_right, outer_right));

    closing = 0;
    slice.set_sampler(0.0, 0.0, 0.0);
    wait_cycles(8);
    check_outputs(1'b0, 1'b0, register_code, "after the scan");
    check_status(LOCKED, CAUSE_NONE, "after the scan");
    check(locked_exits == 0, "LOCKED left during the scan");
    check_visits("01234");
  endtask

  // SCAN ON THE OPEN EYE
  // The model's samplers keep their own instants. Over each dwell of the logic the model's own bit errors
  // and sampling instants are taken, and the first code out from the scan's centre at which the model's
  // samplers erred is the edge expected on that side. The wide-DAC run scales the model's DAC LSB up as a
  // bench stimulus, so that code 31 asks for a share of the weaker of the summer's currents at the PD's two
  // extreme outputs, the most that the loop can balance.
  localparam int  EDGE_TOLERANCE = 2;      // codes, one scanned code at a step of two
  localparam real EYE_TOLERANCE_UI = 0.05;
  localparam real WIDE_DAC_SHARE = 0.95;

  // The bench script gives the model's eye edges from its bathtub at one expected error a dwell. The
  // bathtub puts the model's random jitter on the data as well, so its edges lie about 0.03 UI inside the
  // eye that the model's samplers see, and the tolerance covers that.
  bit  eye_known = 0;
  real eye_left_ui = 0.0, eye_right_ui = 0.0;

  bit  watching = 0;
  bit  dwelling = 0;
  int  watched = 0;
  int  errors_mark, bits_mark;
  int  watch_code [SCAN_CODES];
  int  model_errors [SCAN_CODES];
  int  model_bits [SCAN_CODES];
  real offset_low [SCAN_CODES];
  real offset_mean [SCAN_CODES];
  real offset_high [SCAN_CODES];

  // The dwell's busy flag bounds the window, and the DAC holds its code until the count has crossed back.
  always @(posedge word_clk)
    if (watching) begin
      if (rx.dwell_counter.busy === 1'b1 && !dwelling) begin
        dwelling = 1;
        errors_mark = slice.bit_errors;
        bits_mark = slice.bits_checked;
        slice.clear_sample_stats();
      end else if (rx.dwell_counter.busy === 1'b0 && dwelling) begin
        dwelling = 0;
        if (watched < SCAN_CODES) begin
          watch_code[watched] = signed_code(dac_s, dac);
          model_errors[watched] = slice.bit_errors - errors_mark;
          model_bits[watched] = slice.bits_checked - bits_mark;
          offset_low[watched] = slice.offset_min_ui;
          offset_mean[watched] = slice.offset_mean_ui();
          offset_high[watched] = slice.offset_max_ui;
        end
        watched++;
      end
    end

  function automatic int distance(input int a, input int b);
    return a > b ? a - b : b - a;
  endfunction

  function automatic int index_for(input int code);
    for (int n = 0; n < SCAN_CODES; n++)
      if (watch_code[n] == code)
        return n;
    return -1;
  endfunction

  // One side of the scan against the model: an edge within the tolerance of the code where the model's
  // samplers first erred, or the range run out where they stayed clean to the end code. A first error
  // within the tolerance of the end code allows either report.
  task automatic judge_side(input string side, input bit model_found, input int model_edge,
                            input int end_code, input logic [5:0] code_field, input logic reached,
                            input logic ran_out);
    int code, n;
    bit edge_ok, out_ok;
    string report;
    code = $signed(code_field);
    report = $sformatf("%s: registers give code %0d reached %b ran out %b", side, code, reached, ran_out);
    edge_ok = reached === 1'b1 && ran_out === 1'b0
              && distance(code, model_found ? model_edge : end_code) <= EDGE_TOLERANCE;
    out_ok = ran_out === 1'b1 && reached === 1'b0 && code == end_code;
    if (model_found && distance(model_edge, end_code) > EDGE_TOLERANCE)
      check(edge_ok, $sformatf("%s, the model's samplers first erred at code %0d", report, model_edge));
    else if (model_found)
      check(edge_ok || out_ok,
            $sformatf("%s, the model's samplers first erred at end code %0d", report, model_edge));
    else
      check(out_ok || edge_ok, $sformatf("%s, the model's samplers clean to code %0d", report, end_code));

    // against the model's eye
    n = index_for(reached === 1'b1 ? code : end_code);
    if (eye_known && reached === 1'b1)
      check(n >= 0 && (offset_high[n] > eye_right_ui - EYE_TOLERANCE_UI
                       || offset_low[n] < eye_left_ui + EYE_TOLERANCE_UI),
            $sformatf("%s: edge code %0d samples from %.3f to %.3f UI, inside the eye from %.3f to %.3f UI",
                      side, code, n >= 0 ? offset_low[n] : 0.0, n >= 0 ? offset_high[n] : 0.0,
                      eye_left_ui, eye_right_ui));
    if (eye_known && ran_out === 1'b1)
      check(n >= 0 && offset_high[n] < eye_right_ui + EYE_TOLERANCE_UI
            && offset_low[n] > eye_left_ui - EYE_TOLERANCE_UI,
            $sformatf("%s: ran out, end code %0d samples from %.3f to %.3f UI, past the eye at %.3f, %.3f",
                      side, end_code, n >= 0 ? offset_low[n] : 0.0, n >= 0 ? offset_high[n] : 0.0,
                      eye_left_ui, eye_right_ui));

    if (model_found)
      $display("scan %s, model edge at code %0d", report, model_edge);
    else
      $display("scan %s, model clean to code %0d", report, end_code);
  endtask

  task automatic case_scan_open(input bit wide);
    bit reached, found_left, found_right;
    int centre, edge_left, edge_right, last_index;
    real low_v, high_v, weaker, scale;
    logic [31:0] status, edges, value;
    int counts [SCAN_CODES];

    eye_known = $value$plusargs("eye_left_ui=%g", eye_left_ui)
                && $value$plusargs("eye_right_ui=%g", eye_right_ui);
    check(eye_known && eye_left_ui < 0.0 && eye_right_ui > 0.0,
          $sformatf("no eye edges from the bench script, or edges %.3f and %.3f UI", eye_left_ui,
                    eye_right_ui));
    lock_at(1.0, CTRL_START, reached);
    if (!reached)
      return;
    if (wide) begin
      low_v = 0.0;
      high_v = 0.0;
      for (int k = 0; k < slice.detector.points; k++) begin
        if (slice.detector.pd_voltage_v[k] < low_v)
          low_v = slice.detector.pd_voltage_v[k];
        if (slice.detector.pd_voltage_v[k] > high_v)
          high_v = slice.detector.pd_voltage_v[k];
      end
      weaker = -slice.loop.transfer(low_v);
      if (slice.loop.transfer(high_v) < weaker)
        weaker = slice.loop.transfer(high_v);
      scale = WIDE_DAC_SHARE * weaker / (31.0 * slice.loop.dac_lsb_a);
      if (scale < 1.0)
        scale = 1.0;
      slice.loop.dac_lsb_a = scale * slice.loop.dac_lsb_a;
      $display("scan DAC LSB scaled by %.3f to %.4g uA, code 31 at %.4g uA against the PD's %.4g uA",
               scale, slice.loop.dac_lsb_a * 1.0e6, 31.0 * slice.loop.dac_lsb_a * 1.0e6, weaker * 1.0e6);
    end
    wait_cycles(WINDOW_CYCLES);

    dac_low = 0;
    dac_high = 0;
    watching = 1;
    start_scan();
    wait_status(9, SCAN_CODES * SCAN_CODE_CYCLES + 4 * WINDOW_CYCLES, status);
    wait_cycles(4);
    watching = 0;
    check(status[9] === 1'b1 && status[8] === 1'b0 && status[10] === 1'b0,
          $sformatf("scan busy %b done %b aborted %b", status[8], status[9], status[10]));
    check(dac_low == -31 && dac_high == 31,
          $sformatf("scan drove the DAC from %0d to %0d", dac_low, dac_high));
    check(watched == SCAN_CODES, $sformatf("model taken over %0d dwells, the scan has %0d codes", watched,
                                           SCAN_CODES));
    if (watched != SCAN_CODES)
      return;
    for (int n = 0; n < SCAN_CODES; n++)
      check(watch_code[n] == 2 * n - 31 && model_bits[n] >= 16 * SCAN_DWELL - 64,
            $sformatf("dwell %0d at code %0d over %0d model bits", n, watch_code[n], model_bits[n]));

    for (int n = 0; n < SCAN_CODES; n++) begin
      reg_read(SCAN_COUNT + 8'(4 * n), value);
      counts[n] = value[15:0];
    end
    $display("scan code, counted errors, model errors and bits, sampling instants (UI from the eye centre)");
    for (int n = 0; n < SCAN_CODES; n++)
      $display("scan %0d %0d %0d %0d %.4f %.4f %.4f", watch_code[n], counts[n], model_errors[n],
               model_bits[n], offset_low[n], offset_mean[n], offset_high[n]);

    // codes -1 and +1 sit at indices 15 and 16, and the tie goes to -1
    centre = 15;
    last_index = SCAN_CODES - 1;
    found_left = 0;
    edge_left = watch_code[0];
    for (int n = centre; n >= 0 && !found_left; n--)
      if (model_errors[n] > 0) begin
        found_left = 1;
        edge_left = watch_code[n];
      end
    found_right = 0;
    edge_right = watch_code[last_index];
    for (int n = centre; n <= last_index && !found_right; n++)
      if (model_errors[n] > 0) begin
        found_right = 1;
        edge_right = watch_code[n];
      end
    $display("scan reach: the sampling instant moves %.4f and %.4f UI from the centre code at the end codes",
             offset_mean[0] - offset_mean[centre], offset_mean[last_index] - offset_mean[centre]);
    if (eye_known)
      $display("scan eye: %.4f to %.4f UI from the eye centre at one error a dwell", eye_left_ui,
               eye_right_ui);

    reg_read(SCAN_EDGES, edges);
    judge_side("left", found_left, edge_left, watch_code[0], edges[5:0], edges[6], edges[7]);
    judge_side("right", found_right, edge_right, watch_code[last_index], edges[13:8], edges[14], edges[15]);

    wait_cycles(8);
    check_outputs(1'b0, 1'b0, 0, "after the scan");
    check_status(LOCKED, CAUSE_NONE, "after the scan");
    check(locked_exits == 0, "LOCKED left during the scan");
    check_visits("01234");
  endtask

  // Forced loss of lock. The loop pulls a lone frequency step back within a window even with fd_en low,
  // so the ring steps by JUMP_PCT and back once a window until the logic leaves LOCKED, and ends at its
  // own frequency.
  task automatic force_loss(output bit lost);
    int jumps;
    lost = 0;
    jumps = 0;
    while (!lost && jumps < LOSS_JUMPS) begin
      slice.jump_frequency(jumps % 2 == 0 ? JUMP_PCT : 100.0 / (1.0 + JUMP_PCT / 100.0) - 100.0);
      jumps++;
      for (int k = 0; k < WINDOW_CYCLES && !lost; k++) begin
        @(posedge ref_clk);
        lost = rx.state_code === TRACK;
      end
    end
    if (jumps % 2 == 1)
      slice.jump_frequency(100.0 / (1.0 + JUMP_PCT / 100.0) - 100.0);
    check(lost, $sformatf("LOCKED kept through %0d steps of %.1f%%", jumps, JUMP_PCT));
    $display("loss_jumps = %0d", jumps);
    wait_cycles(2);
    check_outputs(1'b0, 1'b1, 0, "in TRACK after the loss");
  endtask

  task automatic relock_after_loss(input string where);
    int used;
    wait_state(LOCKED, LOCK_LIMIT, used);
    check(rx.state_code === LOCKED,
          $sformatf("%s: no LOCKED again within %0d reference cycles, state %0d", where, LOCK_LIMIT,
                    rx.state_code));
    wait_cycles(4);
    check_outputs(1'b0, 1'b0, 0, {where, ", LOCKED again"});
    check_dac_register(0, {where, ", LOCKED again"});
    check_status(LOCKED, CAUSE_NONE, {where, ", LOCKED again"});
    check_settled({where, ", LOCKED again"});
    check_visits("0123434");
  endtask

  task automatic case_scan_loss();
    bit reached, lost;
    logic [31:0] status;
    lock_at(1.0, CTRL_START, reached);
    if (!reached)
      return;
    reg_write(DAC, dac_word(-5));
    wait_cycles(WINDOW_CYCLES);
    start_scan();
    wait_cycles(8 * SCAN_CODE_CYCLES);
    reg_read(STATUS, status);
    check(status[8] === 1'b1, "scan not busy before the loss");
    force_loss(lost);
    if (!lost)
      return;
    reg_read(STATUS, status);
    check(status[10] === 1'b1 && status[8] === 1'b0 && status[9] === 1'b0,
          $sformatf("after the loss scan busy %b done %b aborted %b", status[8], status[9], status[10]));
    check_dac_register(0, "after the loss");
    relock_after_loss("scan loss");
    reg_read(STATUS, status);
    check(status[10] === 1'b1, "abort flag gone after the relock");
  endtask

  // A DAC code written before start must not reach the loop in TRACK.
  task automatic case_dac_before_start();
    bit reached;
    reg_write(DAC, dac_word(31));
    lock_at(1.0 + START_OFFSET, CTRL_START, reached);
    check(track_cycles > 0, "TRACK never ran");
    check(track_dac_cycles == 0,
          $sformatf("DAC outputs nonzero for %0d TRACK cycles", track_dac_cycles));
    if (!reached)
      return;
    wait_cycles(4);
    check_outputs(1'b0, 1'b0, 31, "LOCKED");
    wait_cycles(4 * WINDOW_CYCLES);
    check(locked_exits == 0, "LOCKED left with code +31 applied");
    check_outputs(1'b0, 1'b0, 31, "four windows on");
    check_status(LOCKED, CAUSE_NONE, "four windows on");
    check_visits("01234");
  endtask

  task automatic case_loss_at_minus31();
    bit reached, lost;
    lock_at(1.0, CTRL_START, reached);
    if (!reached)
      return;
    reg_write(DAC, dac_word(-31));
    wait_cycles(2 * WINDOW_CYCLES);
    check_outputs(1'b0, 1'b0, -31, "code -31 applied");
    check(locked_exits == 0, "LOCKED left with code -31 applied");
    force_loss(lost);
    if (!lost)
      return;
    check_dac_register(0, "after the loss");
    relock_after_loss("loss at -31");
  endtask

  // CASE RUN

  task automatic finish_case();
    int assertions;
    check(!hold_bad, {"hold against state: ", hold_note});
    check(!fd_bad, {"fd_en against state: ", fd_note});
    check(!dac_bad, {"DAC outside LOCKED: ", dac_note});
    check(!flag_bad, {"lock and fail flags against state: ", flag_note});
    check(!unknown_bad, unknown_note);
    assertions = slice.assertions_failed - assertions_before;
    check(assertions == 0, $sformatf("%0d model assertions failed", assertions));
    if (case_failures == 0)
      $display("case %s pass", case_name);
    else
      $display("case %s fail: %s", case_name, reasons);
    $display("failures = %0d", case_failures);
    $display("cases = 1");
    $display("checks = %0d", checks);
    $display("case_ui = %0d", slice.steps);
  endtask

  initial begin
    string trace_path;
    if (!$value$plusargs("case=%s", case_name))
      $fatal(1, "logic_tb: no +case=NAME");
    if ($value$plusargs("trace=%s", trace_path)) begin
      trace = $fopen(trace_path, "w");
      if (trace == 0)
        $fatal(1, "logic_tb: cannot write %s", trace_path);
      $fdisplay(trace, "# time_ns state band cen dac vctrl_v freq_error_pct");
    end
    @(slice.stepped);
    assertions_before = slice.assertions_failed;
    reset_logic();
    if (case_name == "lock_fast") case_lock_fast();
    else if (case_name == "lock_slow") case_lock_slow();
    else if (case_name == "bringup") case_bringup();
    else if (case_name == "no_band") case_no_band();
    else if (case_name == "no_band_fast") case_no_band_fast();
    else if (case_name == "low_range") case_low_range();
    else if (case_name == "low_range_no_spare") case_low_range_no_spare();
    else if (case_name == "no_ref") case_no_ref();
    else if (case_name == "no_ref_track") case_no_ref_track();
    else if (case_name == "stuck_zero") case_stuck_zero();
    else if (case_name == "stuck_locked") case_stuck_locked();
    else if (case_name == "prbs31") case_prbs31();
    else if (case_name == "payload") case_payload();
    else if (case_name == "scan_edges") case_scan_edges();
    else if (case_name == "scan_open") case_scan_open(0);
    else if (case_name == "scan_open_wide_dac") case_scan_open(1);
    else if (case_name == "scan_loss") case_scan_loss();
    else if (case_name == "dac_before_start") case_dac_before_start();
    else if (case_name == "loss_at_minus31") case_loss_at_minus31();
    else $fatal(1, "logic_tb: unknown case %s", case_name);
    finish_case();
    $finish;
  end
endmodule
