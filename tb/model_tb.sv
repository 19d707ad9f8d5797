// Harness that closes the loops of rx_logic around the slice model and runs one scenario.
`timescale 1ps/1fs

module model_tb;
  localparam real REF_HALF_PS = 1000.0;    // 500 MHz
  localparam int  RESET_CYCLES = 8;
  localparam int  BLOCK_UI = 64;
  localparam int  WINDOW_UI = 4096;        // one frequency window of the logic
  localparam int  LOCK_PHASE_UI = 1024;
  localparam int  LOCK_EDGES = 16;         // edges averaged for the phase error
  localparam int  SETTLED_EDGES = 1024;    // edges at the end of a lock run that give its settled phase
  localparam int  MAX_LOCK_EDGES = 65536;  // edges kept in a lock run
  real lock_edge_ps [0:MAX_LOCK_EDGES-1];
  real lock_edge_phase [0:MAX_LOCK_EDGES-1];
  localparam real LOCK_PHASE_LIMIT_UI = 0.1;
  localparam real LOCK_FREQ_LIMIT = 0.001;
  localparam real PULLIN_LIMIT_UI = 0.05;
  localparam int  WINDOWS = 4;

  localparam logic [7:0] CTRL = 8'h00, STATUS = 8'h04, BAND = 8'h08, CENTRE = 8'h0C;
  localparam logic [2:0] LOCKED = 3'd4, FAIL = 3'd5;

  // REFERENCE AND REGISTER PORT
  logic        ref_clk = 1'b0;
  bit          ref_running = 1;
  int          ref_stop_ui = -1;
  logic        rst_n = 1'b0;
  logic        reg_wr = 1'b0;
  logic        reg_rd = 1'b0;
  logic [7:0]  reg_addr = '0;
  logic [31:0] reg_wdata = '0;
  logic [31:0] reg_rdata;

  // LOGIC OUTPUTS
  logic [4:0]  logic_band;
  logic [4:0]  logic_cen;
  logic        logic_dac_s;
  logic [4:0]  logic_dac;
  logic        logic_hold;
  logic        logic_fd_en;
  logic        word_clk;
  logic [15:0] word;
  logic        locked;
  logic        fail;
  logic [2:0]  fail_cause;

  // CODES DRIVEN BY THE HARNESS
  bit          direct = 0;
  logic [4:0]  bench_band = '0;
  logic [4:0]  bench_cen = 5'd16;
  logic        bench_dac_s = 1'b0;
  logic [4:0]  bench_dac = '0;
  logic        bench_hold = 1'b1;
  logic        bench_fd_en = 1'b0;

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
    .band (logic_band),
    .cen (logic_cen),
    .dac_s (logic_dac_s),
    .dac (logic_dac),
    .hold (logic_hold),
    .fd_en (logic_fd_en),
    .word_clk (word_clk),
    .word (word),
    .locked (locked),
    .fail (fail),
    .fail_cause (fail_cause)
  );

  slice_model slice (
    .band (direct ? bench_band : logic_band),
    .cen (direct ? bench_cen : logic_cen),
    .dac_s (direct ? bench_dac_s : logic_dac_s),
    .dac (direct ? bench_dac : logic_dac),
    .hold (direct ? bench_hold : logic_hold),
    .fd_en (direct ? bench_fd_en : logic_fd_en),
    .locked (direct ? 1'b0 : locked),
    .clk2g (clk2g),
    .dout (dout)
  );

  // REGISTER ACCESS

  // A stopped reference would leave the run waiting for ever, so a wait gives up after 64 UI.
  task automatic ref_negedge();
    fork
      @(negedge ref_clk);
      begin
        repeat (64) @(slice.stepped);
        $fatal(1, "harness: no reference edge for a register access");
      end
    join_any
    disable fork;
  endtask

  task automatic reg_write(input logic [7:0] address, input logic [31:0] data);
    ref_negedge();
    reg_wr = 1'b1;
    reg_addr = address;
    reg_wdata = data;
    ref_negedge();
    reg_wr = 1'b0;
  endtask

  task automatic reg_read(input logic [7:0] address, output logic [31:0] data);
    ref_negedge();
    reg_rd = 1'b1;
    reg_addr = address;
    ref_negedge();
    reg_rd = 1'b0;
    data = reg_rdata;
  endtask

  task automatic reset_logic();
    rst_n = 1'b0;
    repeat (RESET_CYCLES) ref_negedge();
    rst_n = 1'b1;
    repeat (RESET_CYCLES) ref_negedge();
  endtask

  // MEASUREMENT HELPERS

  real mark_time_s, mark_cycles, mark_phase_sum;
  int  mark_edges;
  real locked_at_ps = -1.0;

  always @(posedge locked)
    if (locked_at_ps < 0.0)
      locked_at_ps = $realtime;

  always @(slice.stepped)
    if (ref_stop_ui >= 0 && slice.steps == ref_stop_ui)
      ref_running = 0;

  function automatic real now_s();
    return slice.steps * slice.step_s;
  endfunction

  task automatic mark();
    mark_time_s = now_s();
    mark_cycles = slice.cycles();
    mark_phase_sum = slice.phase_sum_ui;
    mark_edges = slice.edges;
  endtask

  function automatic real freq_error_since_mark();
    return (slice.cycles() - mark_cycles) / (now_s() - mark_time_s) / slice.target_hz - 1.0;
  endfunction

  function automatic real phase_since_mark();
    if (slice.edges == mark_edges)
      return 0.0;
    return (slice.phase_sum_ui - mark_phase_sum) / (slice.edges - mark_edges);
  endfunction

  task automatic wait_ui(input int count);
    repeat (count) @(slice.stepped);
  endtask

  task automatic drive_dac(input int code);
    bench_dac_s = code > 0;
    bench_dac = code < 0 ? -code : code;
  endtask

  task automatic direct_codes();
    int number;
    direct = 1;
    if ($value$plusargs("band=%d", number)) bench_band = number;
    if ($value$plusargs("cen=%d", number)) bench_cen = number;
    bench_hold = 1'b0;
    bench_fd_en = 1'b0;
    drive_dac(0);
  endtask

  // SCENARIOS

  // Reset, start and the whole bring-up, the checker on PRBS7 unless +check_prbs31.
  task automatic train();
    int limit, used, trace;
    string path;
    logic [31:0] status;
    real start_ps, vctrl_sum, phase, freq_error, window_time_s, window_cycles;

    limit = 240000;
    void'($value$plusargs("limit_ui=%d", limit));
    trace = 0;
    if ($value$plusargs("trace=%s", path)) begin
      trace = $fopen(path, "w");
      if (trace == 0)
        $fatal(1, "harness: cannot write %s", path);
      $fdisplay(trace, "# time_ns state band cen vctrl_v phase_ui freq_error_pct");
    end

    reset_logic();
    reg_write(CTRL, $test$plusargs("check_prbs31") ? 32'h3 : 32'h1);
    start_ps = $realtime;
    status = '0;
    used = 0;
    while (used < limit && status[2:0] != LOCKED && status[2:0] != FAIL) begin
      mark();
      wait_ui(BLOCK_UI);
      // without the reference the register port is frozen, so only the fail output is read
      if (ref_running)
        reg_read(STATUS, status);
      else if (fail === 1'b1)
        status[2:0] = FAIL;
      used = slice.steps;
      if (trace != 0)
        $fdisplay(trace, "%.3f %0d %0d %0d %.6f %.5f %.5f", $realtime * 1.0e-3, status[2:0],
                  logic_band, logic_cen, slice.vctrl_v(), phase_since_mark(),
                  100.0 * freq_error_since_mark());
    end

    // one more window in the final state, the lock phase over its last bits
    window_time_s = now_s();
    window_cycles = slice.cycles();
    vctrl_sum = 0.0;
    repeat (WINDOW_UI - LOCK_PHASE_UI) begin
      @(slice.stepped);
      vctrl_sum += slice.vctrl_v();
    end
    mark();
    repeat (LOCK_PHASE_UI) begin
      @(slice.stepped);
      vctrl_sum += slice.vctrl_v();
    end
    phase = phase_since_mark();
    freq_error = (slice.cycles() - window_cycles) / (now_s() - window_time_s) / slice.target_hz - 1.0;
    if (trace != 0)
      $fclose(trace);

    $display("band = %0d", logic_band);
    $display("cen = %0d", logic_cen);
    $display("vctrl_v = %.6f", vctrl_sum / WINDOW_UI);
    $display("lock_phase_ui = %.6f", phase);
    $display("freq_error_pct = %.6f", 100.0 * freq_error);
    $display("locked_time_us = %.6f", locked_at_ps < 0.0 ? -1.0 : (locked_at_ps - start_ps) * 1.0e-6);
    $display("state = %0d", status[2:0]);
    $display("fail = %0d", fail);
    $display("fail_cause = %0d", fail_cause);
    $display("pd_zero_ui = %.6f", slice.pd_zero_ui());
  endtask

  // Codes overridden so that the ring starts off frequency, then lock time from hold release.
  task automatic lock();
    int band_code, cen_code, after, release_limit, waited, block_steps;
    real release_ps, last_bad_ps, start_error, error, settled;
    int edges_seen, kept;

    band_code = 0;
    cen_code = 16;
    after = 40000;
    release_limit = 8192;
    void'($value$plusargs("band=%d", band_code));
    void'($value$plusargs("cen=%d", cen_code));
    void'($value$plusargs("after_ui=%d", after));
    void'($value$plusargs("release_limit_ui=%d", release_limit));

    // the start error is the held ring's, ahead of the proportional step at release
    if ($test$plusargs("direct")) begin
      direct = 1;
      bench_band = band_code;
      bench_cen = cen_code;
      bench_hold = 1'b1;
      wait_ui(BLOCK_UI);
      start_error = slice.freq_hz / slice.target_hz - 1.0;
      bench_hold = 1'b0;
      bench_fd_en = 1'b1;
      @(slice.stepped);
    end else begin
      reset_logic();
      reg_write(BAND, (32'(band_code % 16) << 4) | (32'(band_code / 16) << 13) | 32'h100);
      reg_write(CENTRE, (32'(cen_code) << 8) | 32'h10000);
      reg_write(CTRL, 32'h1);
      waited = 0;
      while (slice.hold_now !== 1'b0 && waited < release_limit) begin
        start_error = slice.freq_hz / slice.target_hz - 1.0;
        @(slice.stepped);
        waited++;
      end
      if (slice.hold_now !== 1'b0)
        $fatal(1, "harness: hold was not released within %0d UI", release_limit);
    end

    release_ps = $realtime - slice.step_s * 1.0e12;
    locked_at_ps = -1.0;
    last_bad_ps = release_ps;
    edges_seen = slice.edges;
    kept = 0;
    error = start_error;
    mark();
    block_steps = 0;
    repeat (after) begin
      @(slice.stepped);
      // The loop's phase is taken with each edge's own delay through the channel out, so
      // that the pattern's spread of edge times is not read as a phase error, and it is
      // judged against where the loop settles at the end of the run.
      if (slice.edges != edges_seen) begin
        edges_seen = slice.edges;
        if (kept == MAX_LOCK_EDGES)
          $fatal(1, "harness: more than %0d edges in the lock run", MAX_LOCK_EDGES);
        lock_edge_ps[kept] = $realtime;
        lock_edge_phase[kept] = slice.recent_clean_phase_ui(LOCK_EDGES);
        kept++;
      end
      block_steps++;
      if (block_steps == BLOCK_UI) begin
        error = freq_error_since_mark();
        if (error > LOCK_FREQ_LIMIT || error < -LOCK_FREQ_LIMIT)
          last_bad_ps = $realtime;
        mark();
        block_steps = 0;
      end
    end

    if (kept < SETTLED_EDGES)
      $fatal(1, "harness: %0d edges in the lock run, %0d needed", kept, SETTLED_EDGES);
    settled = 0.0;
    for (int k = kept - SETTLED_EDGES; k < kept; k++)
      settled += lock_edge_phase[k] / SETTLED_EDGES;
    for (int k = 0; k < kept; k++)
      if ((lock_edge_phase[k] - settled > LOCK_PHASE_LIMIT_UI
           || settled - lock_edge_phase[k] > LOCK_PHASE_LIMIT_UI) && lock_edge_ps[k] > last_bad_ps)
        last_bad_ps = lock_edge_ps[k];

    $display("lock_time_us = %.6f", (last_bad_ps - release_ps) * 1.0e-6);
    $display("lock_settled = %0d", $realtime - last_bad_ps >= BLOCK_UI * slice.step_s * 1.0e12);
    $display("start_error_pct = %.6f", 100.0 * start_error);
    $display("freq_error_pct = %.6f", 100.0 * error);
    $display("final_phase_ui = %.6f", settled);
    $display("declared_lock_us = %.6f",
             locked_at_ps < 0.0 ? -1.0 : (locked_at_ps - release_ps) * 1.0e-6);
    $display("fail = %0d", direct ? 0 : fail);
    $display("fail_cause = %0d", direct ? 0 : fail_cause);
  endtask

  // Ring on frequency, first edge off the lock phase, FD off. The phase is taken with each
  // edge's own delay through the channel out, as the transistor lane takes it, so that the
  // pattern's spread of edge times does not keep the mean outside the tolerance.
  task automatic pullin();
    int run, average, edges_seen;
    real lock_phase, error, first_edge_ps, last_bad_ps, start_phase;

    direct_codes();
    run = 2048;
    average = 8;
    lock_phase = slice.pd_zero_ui();
    void'($value$plusargs("run_ui=%d", run));
    void'($value$plusargs("average_edges=%d", average));
    void'($value$plusargs("lock_phase_ui=%g", lock_phase));

    edges_seen = 0;
    first_edge_ps = -1.0;
    last_bad_ps = -1.0;
    start_phase = 0.0;
    repeat (run) begin
      @(slice.stepped);
      if (slice.edges != edges_seen) begin
        if (edges_seen == 0) begin
          first_edge_ps = $realtime;
          start_phase = slice.phase_history[0];
        end
        edges_seen = slice.edges;
        error = slice.recent_clean_phase_ui(average) - lock_phase;
        if (error > PULLIN_LIMIT_UI || error < -PULLIN_LIMIT_UI)
          last_bad_ps = $realtime;
      end
    end
    if (first_edge_ps < 0.0)
      $fatal(1, "harness: no data edge in %0d UI", run);
    if (last_bad_ps < first_edge_ps)
      last_bad_ps = first_edge_ps;

    $display("pullin_ns = %.4f", (last_bad_ps - first_edge_ps) * 1.0e-3);
    $display("pullin_settled = %0d", $realtime - last_bad_ps >= BLOCK_UI * slice.step_s * 1.0e12);
    $display("start_phase_ui = %.6f", start_phase);
    $display("lock_phase_ui = %.6f", lock_phase);
    $display("final_phase_ui = %.6f", slice.recent_clean_phase_ui(32));
  endtask

  // Bits from a file, DAC code zero for a settling count, then the given code.
  task automatic segment();
    int settle, code, run, wave_first, wave_count, number;
    int starts [WINDOWS];
    int stops [WINDOWS];
    real sums [WINDOWS];
    int counts [WINDOWS];
    string path, name;

    direct_codes();
    settle = 256;
    code = 0;
    run = 0;
    void'($value$plusargs("settle_ui=%d", settle));
    void'($value$plusargs("dac_code=%d", code));
    for (int k = 0; k < WINDOWS; k++) begin
      starts[k] = -1;
      stops[k] = -1;
      sums[k] = 0.0;
      counts[k] = 0;
      if ($value$plusargs($sformatf("window%0d_start=%%d", k), number))
        starts[k] = number;
      if ($value$plusargs($sformatf("window%0d_stop=%%d", k), number))
        stops[k] = number;
      if (starts[k] >= 0 && stops[k] <= starts[k])
        $fatal(1, "harness: window %0d must end after it starts", k);
      if (stops[k] > run)
        run = stops[k];
    end
    if (run <= settle)
      run = settle + 1;

    @(slice.stepped);
    if ($value$plusargs("wave=%s", path)) begin
      wave_first = 0;
      wave_count = 0;
      void'($value$plusargs("wave_first=%d", wave_first));
      void'($value$plusargs("wave_count=%d", wave_count));
      slice.write_wave(path, wave_first, wave_count);
    end

    while (slice.steps < run) begin
      if (slice.steps == settle)
        drive_dac(code);
      for (int k = 0; k < WINDOWS; k++)
        if (slice.steps == starts[k]) begin
          sums[k] = slice.phase_sum_ui;
          counts[k] = slice.edges;
        end
      @(slice.stepped);
      for (int k = 0; k < WINDOWS; k++)
        if (slice.steps == stops[k]) begin
          if (slice.edges == counts[k])
            $fatal(1, "harness: no data edge in window %0d", k);
          sums[k] = (slice.phase_sum_ui - sums[k]) / (slice.edges - counts[k]);
        end
    end
    slice.close_files();

    for (int k = 0; k < WINDOWS; k++)
      if (starts[k] >= 0)
        $display("phase_window%0d_ui = %.6f", k, sums[k]);
    $display("dac_code = %0d", code);
    $display("settle_ui = %0d", settle);
  endtask

  // Sampling instants against the eye centre, loop locked on PRBS7.
  task automatic sampling();
    int settle, count, limit, first;
    string path;

    direct_codes();
    settle = 1024;
    count = 4096;
    void'($value$plusargs("settle_ui=%d", settle));
    void'($value$plusargs("count=%d", count));
    if (!$value$plusargs("samples=%s", path))
      $fatal(1, "harness: no +samples=FILE");
    wait_ui(settle);
    slice.log_samples(path);
    slice.clear_sample_stats();
    first = slice.samples;
    limit = 2 * count + BLOCK_UI;
    while (slice.samples - first < count && limit > 0) begin
      @(slice.stepped);
      limit--;
    end
    slice.close_files();

    $display("samples = %0d", slice.samples - first);
    $display("sampling_mean_ui = %.6f", slice.offset_mean_ui());
    $display("sampling_rms_ui = %.6f", slice.offset_rms_ui());
    $display("sampling_pp_ui = %.6f", slice.offset_max_ui - slice.offset_min_ui);
    $display("eye_centre_ps = %.4f", slice.eye_centre_s() * 1.0e12);
    $display("errors = %0d", slice.bit_errors);
  endtask

  // Sinusoidal jitter on the data, locked loop; errors counted after the settling count.
  task automatic sj();
    int settle, count, errors, bits, limit;

    direct_codes();
    settle = 2048;
    count = 8192;
    void'($value$plusargs("settle_ui=%d", settle));
    void'($value$plusargs("count=%d", count));
    wait_ui(settle);
    errors = slice.bit_errors;
    bits = slice.bits_checked;
    limit = count + BLOCK_UI;
    while (slice.bits_checked - bits < count && limit > 0) begin
      @(slice.stepped);
      limit--;
    end

    $display("errors = %0d", slice.bit_errors - errors);
    $display("bits = %0d", slice.bits_checked - bits);
    $display("sj_hz = %.6g", slice.sj_hz);
    $display("sj_ui_pp = %.6g", slice.sj_ui_pp);
  endtask

  // SCENARIO SELECTION

  initial begin
    string scenario;
    void'($value$plusargs("ref_stop_ui=%d", ref_stop_ui));
    if (!$value$plusargs("scenario=%s", scenario))
      $fatal(1, "harness: no +scenario=NAME");
    @(slice.stepped);
    if (scenario == "train") train();
    else if (scenario == "lock") lock();
    else if (scenario == "pullin") pullin();
    else if (scenario == "segment") segment();
    else if (scenario == "sampling") sampling();
    else if (scenario == "sj") sj();
    else $fatal(1, "harness: unknown scenario %s", scenario);
    $display("scenario_ui = %0d", slice.steps);
    slice.report();
    $finish;
  end
endmodule
