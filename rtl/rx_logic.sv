// Control logic of the kokringcdr receiver slice.
module rx_logic (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        clk2g,
  input  logic [3:0]  dout,
  input  logic        reg_wr,
  input  logic        reg_rd,
  input  logic [7:0]  reg_addr,
  input  logic [31:0] reg_wdata,
  output logic [31:0] reg_rdata,
  output logic [4:0]  band,                    // bit 4 drives the ring's range pin
  output logic [4:0]  cen,
  output logic        dac_s,
  output logic [4:0]  dac,
  output logic        hold,
  output logic        fd_en,
  output logic        word_clk,
  output logic [15:0] word,
  output logic        locked,
  output logic        fail,
  output logic [2:0]  fail_cause
);

  localparam logic [2:0] CAUSE_NOREF = 3'd2;

  // RESETS
  logic ref_rst_n;
  logic fast_rst_n;
  logic word_rst_n;

  // The word clock stops while clk2g is in reset, so its reset is taken from the clk2g one, which also gives
  // the word flops a reset edge in simulation when rst_n starts low.
  reset_sync ref_reset  (.clk(ref_clk),  .rst_n(rst_n),      .sync_rst_n(ref_rst_n));
  reset_sync fast_reset (.clk(clk2g),    .rst_n(rst_n),      .sync_rst_n(fast_rst_n));
  reset_sync word_reset (.clk(word_clk), .rst_n(fast_rst_n), .sync_rst_n(word_rst_n));

  // REFERENCE DOMAIN SIGNALS
  logic        start;
  logic        prbs31;
  logic        scan_start;
  logic        fd_keep;
  logic        soft_reset;
  logic [3:0]  slip;
  logic [3:0]  band_override;
  logic        range_override;
  logic        band_override_enable;
  logic [4:0]  centre_override;
  logic        centre_override_enable;
  logic [4:0]  dac_magnitude;
  logic        dac_sign;
  logic [5:0]  scan_first;
  logic [5:0]  scan_last;
  logic [3:0]  scan_step;
  logic [11:0] scan_dwell;
  logic        clear_toggle;
  logic        measure;
  logic        meter_idle;
  logic        window;
  logic        count_done;
  logic [13:0] count;
  logic [2:0]  state_code;
  logic        scan_enable;
  logic        lock_lost;
  logic [10:0] last_count;
  logic [4:0]  band_found;
  logic        band_no_spare;
  logic [4:0]  centre_found;
  logic        fail_ref;
  logic [2:0]  fail_cause_ref;
  logic        scan_active;
  logic        scan_dac_sign;
  logic [4:0]  scan_dac_magnitude;
  logic        scan_busy;
  logic        scan_done;
  logic        scan_aborted;
  logic [5:0]  left_code;
  logic        left_reached;
  logic        left_ran_out;
  logic [5:0]  right_code;
  logic        right_reached;
  logic        right_ran_out;
  logic [4:0]  scan_index;
  logic [15:0] scan_count;
  logic        dwell_request;
  logic [11:0] dwell_words;
  logic        counts_valid;
  logic [65:0] counts_ref;
  logic        no_reference_ref;
  logic [3:0]  heartbeat;

  // WORD DOMAIN SIGNALS
  logic [15:0] nibbles;
  logic [2:0]  increment;
  logic [6:0]  control_word;
  logic [4:0]  word_errors;
  logic        word_clean;
  logic        clear_seen;
  logic [31:0] error_count;
  logic [31:0] bit_count;
  logic        pattern_clean;
  logic        dwell_done;
  logic [15:0] dwell_errors;
  logic        no_reference;

  // DESERIALISER CLOCK STAGE
  fast_stage fast (
    .clk2g (clk2g),
    .rst_n (fast_rst_n),
    .dout (dout),
    .window (window),
    .word_clk (word_clk),
    .nibbles (nibbles),
    .increment (increment)
  );

  // CONTROL TO THE WORD CLOCK
  // {clear_toggle, start, prbs31, slip}
  /* verilator lint_off PINCONNECTEMPTY */
  cdc_read #(.WIDTH(7)) control_read (
    .src_clk (ref_clk),
    .src_rst_n (ref_rst_n),
    .src_data ({clear_toggle, start, prbs31, slip}),
    .dst_clk (word_clk),
    .dst_rst_n (word_rst_n),
    .dst_request (1'b1),
    .dst_busy (),
    .dst_valid (),
    .dst_data (control_word)
  );
  /* verilator lint_on PINCONNECTEMPTY */

  // WORD PATH AND CHECKER
  word_align align (
    .word_clk (word_clk),
    .rst_n (word_rst_n),
    .nibbles (nibbles),
    .enable (control_word[5]),
    .slip (control_word[3:0]),
    .word (word)
  );

  prbs_checker pattern_checker (
    .word_clk (word_clk),
    .rst_n (word_rst_n),
    .word (word),
    .prbs31 (control_word[4]),
    .errors (word_errors),
    .clean (word_clean)
  );

  error_counters counters (
    .word_clk (word_clk),
    .rst_n (word_rst_n),
    .errors (word_errors),
    .clean (word_clean),
    .count_enable (control_word[5]),
    .clear_toggle (control_word[6]),
    .clear_seen (clear_seen),
    .error_count (error_count),
    .bit_count (bit_count),
    .pattern_clean (pattern_clean)
  );

  scan_dwell dwell_counter (
    .word_clk (word_clk),
    .rst_n (word_rst_n),
    .request (dwell_request),
    .dwell (dwell_words),
    .errors (word_errors),
    .done (dwell_done),
    .result (dwell_errors)
  );

  // COUNTS TO THE REFERENCE CLOCK
  // {clear_seen, pattern_clean, bits, errors}
  /* verilator lint_off PINCONNECTEMPTY */
  cdc_read #(.WIDTH(66)) counts_read (
    .src_clk (word_clk),
    .src_rst_n (word_rst_n),
    .src_data ({clear_seen, pattern_clean, bit_count, error_count}),
    .dst_clk (ref_clk),
    .dst_rst_n (ref_rst_n),
    .dst_request (1'b1),
    .dst_busy (),
    .dst_valid (counts_valid),
    .dst_data (counts_ref)
  );
  /* verilator lint_on PINCONNECTEMPTY */

  // REFERENCE WATCHDOG
  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) heartbeat <= '0;
    else            heartbeat <= heartbeat + 4'd1;

  ref_watchdog watchdog (
    .word_clk (word_clk),
    .rst_n (word_rst_n),
    .heartbeat (heartbeat[3]),
    .acknowledge (no_reference_ref),
    .no_reference (no_reference)
  );

  sync_bit no_reference_sync (
    .clk (ref_clk),
    .rst_n (ref_rst_n),
    .d (no_reference),
    .q (no_reference_ref)
  );

  // FREQUENCY
  freq_meter meter (
    .ref_clk (ref_clk),
    .ref_rst_n (ref_rst_n),
    .word_clk (word_clk),
    .word_rst_n (word_rst_n),
    .increment (increment),
    .measure (measure),
    .idle (meter_idle),
    .window (window),
    .done (count_done),
    .count (count)
  );

  // SEQUENCER
  sequencer control (
    .clk (ref_clk),
    .rst_n (ref_rst_n),
    .start (start),
    .soft_reset (soft_reset),
    .band_override_enable (band_override_enable),
    .band_override ({range_override, band_override}),
    .centre_override_enable (centre_override_enable),
    .centre_override (centre_override),
    .fd_keep (fd_keep),
    .dac_sign_register (dac_sign),
    .dac_magnitude_register (dac_magnitude),
    .scan_active (scan_active),
    .scan_dac_sign (scan_dac_sign),
    .scan_dac_magnitude (scan_dac_magnitude),
    .pattern_clean (counts_ref[64]),
    .no_reference (no_reference_ref),
    .meter_idle (meter_idle),
    .count_done (count_done),
    .count (count),
    .measure (measure),
    .state_code (state_code),
    .scan_enable (scan_enable),
    .band (band),
    .cen (cen),
    .hold (hold),
    .fd_en (fd_en),
    .dac_s (dac_s),
    .dac (dac),
    .locked (locked),
    .fail (fail_ref),
    .fail_cause (fail_cause_ref),
    .band_found (band_found),
    .band_no_spare (band_no_spare),
    .centre_found (centre_found),
    .lock_lost (lock_lost),
    .last_count (last_count)
  );

  // MARGIN SCAN
  margin_scan scan (
    .clk (ref_clk),
    .rst_n (ref_rst_n),
    .enable (scan_enable),
    .start (scan_start),
    .first_code (scan_first),
    .last_code (scan_last),
    .step (scan_step),
    .dwell (scan_dwell),
    .dwell_request (dwell_request),
    .dwell_words (dwell_words),
    .dwell_done (dwell_done),
    .dwell_errors (dwell_errors),
    .active (scan_active),
    .dac_sign (scan_dac_sign),
    .dac_magnitude (scan_dac_magnitude),
    .busy (scan_busy),
    .done (scan_done),
    .aborted (scan_aborted),
    .left_code (left_code),
    .left_reached (left_reached),
    .left_ran_out (left_ran_out),
    .right_code (right_code),
    .right_reached (right_reached),
    .right_ran_out (right_ran_out),
    .read_index (scan_index),
    .read_count (scan_count)
  );

  // REGISTERS
  reg_block registers (
    .clk (ref_clk),
    .rst_n (ref_rst_n),
    .reg_wr (reg_wr),
    .reg_rd (reg_rd),
    .reg_addr (reg_addr),
    .reg_wdata (reg_wdata),
    .reg_rdata (reg_rdata),
    .start (start),
    .prbs31 (prbs31),
    .scan_start (scan_start),
    .fd_keep (fd_keep),
    .soft_reset (soft_reset),
    .slip (slip),
    .band_override (band_override),
    .range_override (range_override),
    .band_override_enable (band_override_enable),
    .centre_override (centre_override),
    .centre_override_enable (centre_override_enable),
    .dac_magnitude (dac_magnitude),
    .dac_sign (dac_sign),
    .lock_lost (lock_lost),
    .scan_first (scan_first),
    .scan_last (scan_last),
    .scan_step (scan_step),
    .scan_dwell (scan_dwell),
    .clear_toggle (clear_toggle),
    .counts_valid (counts_valid),
    .counts_clear_seen (counts_ref[65]),
    .counts_errors (counts_ref[31:0]),
    .counts_bits (counts_ref[63:32]),
    .pattern_clean (counts_ref[64]),
    .state (state_code),
    .locked (locked),
    .fail (fail_ref),
    .fail_cause (fail_cause_ref),
    .scan_busy (scan_busy),
    .scan_done (scan_done),
    .scan_aborted (scan_aborted),
    .last_count (last_count),
    .band_found (band_found[3:0]),
    .range_found (band_found[4]),
    .band_no_spare (band_no_spare),
    .centre_found (centre_found),
    .left_code (left_code),
    .left_reached (left_reached),
    .left_ran_out (left_ran_out),
    .right_code (right_code),
    .right_reached (right_reached),
    .right_ran_out (right_ran_out),
    .scan_index (scan_index),
    .scan_count (scan_count)
  );

  // FAIL OUTPUTS
  // NO_REF is set on the word clock because the reference domain is frozen without its clock. It is merged
  // after the registers of both domains, so fail shows whichever clock is still running.
  assign fail       = fail_ref | no_reference;
  assign fail_cause = no_reference ? CAUSE_NOREF : fail_cause_ref;

endmodule
