// Bring-up sequencer: band search, centring, tracking and lock detection on the reference clock.
module sequencer (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        soft_reset,              // one cycle
  input  logic        band_override_enable,
  input  logic [4:0]  band_override,           // bit 4 selects the low range
  input  logic        centre_override_enable,
  input  logic [4:0]  centre_override,
  input  logic        fd_keep,
  input  logic        dac_sign_register,
  input  logic [4:0]  dac_magnitude_register,
  input  logic        scan_active,
  input  logic        scan_dac_sign,
  input  logic [4:0]  scan_dac_magnitude,
  input  logic        pattern_clean,
  input  logic        no_reference,

  input  logic        meter_idle,
  input  logic        count_done,
  input  logic [13:0] count,
  output logic        measure,

  output logic [2:0]  state_code,
  output logic        scan_enable,
  output logic [4:0]  band,                    // bit 4 is the range pin, high in the low range
  output logic [4:0]  cen,
  output logic        hold,
  output logic        fd_en,
  output logic        dac_s,
  output logic [4:0]  dac,
  output logic        locked,
  output logic        fail,
  output logic [2:0]  fail_cause,
  output logic [4:0]  band_found,
  output logic        band_no_spare,           // the band kept is the last of the ladder
  output logic [4:0]  centre_found,
  output logic        lock_lost,               // one cycle, clears the DAC register
  output logic [10:0] last_count
);

  localparam logic [13:0] TARGET         = 14'd1024;
  localparam logic [13:0] LOCK_WINDOW    = 14'd1;      // counts either side of target to lock
  localparam logic [13:0] LOSS_WINDOW    = 14'd8;      // counts either side of target kept in lock
  localparam logic [13:0] BAND_LIMIT     = 14'd8192;   // reference cycles, the 18 windows of the longest search take about 5300
  localparam logic [13:0] CENTRE_LIMIT   = 14'd4096;   // reference cycles, 5 windows take about 1500
  localparam logic [4:0]  TRACK_WINDOWS  = 5'd16;
  localparam logic [22:0] TARGET_SQUARED = 23'd1048576;

  localparam logic [2:0] CAUSE_NONE   = 3'd0;
  localparam logic [2:0] CAUSE_NOBAND = 3'd1;
  localparam logic [2:0] CAUSE_NOREF  = 3'd2;
  localparam logic [2:0] CAUSE_BAND   = 3'd3;
  localparam logic [2:0] CAUSE_CENTRE = 3'd4;
  localparam logic [2:0] CAUSE_TRACK  = 3'd5;

  typedef enum logic [2:0] {
    IDLE   = 3'd0,
    BAND   = 3'd1,
    CENTRE = 3'd2,
    TRACK  = 3'd3,
    LOCKED = 3'd4,
    FAIL   = 3'd5
  } sequencer_state_t;

  sequencer_state_t state;
  logic             entry;        // first cycle in a state
  logic [13:0]      timer;
  logic             need;         // a window is wanted
  logic             pending;      // the window in flight is ours
  logic             result;
  logic [2:0]       cause;
  logic [13:0]      deviation;

  logic [3:0]       probe;
  logic             low_range;    // the search runs in the low range
  logic [10:0]      below;        // count of the band under the probe, at most TARGET
  logic [11:0]      above;
  logic [22:0]      product;
  logic             deciding;

  logic [4:0]       sar_code;
  logic [4:0]       sar_bit;
  logic [4:0]       sar_kept;

  logic [4:0]       windows;
  logic [1:0]       good;
  logic [1:0]       good_next;
  logic             bad;

  assign result      = count_done && pending;
  assign deviation   = (count > TARGET) ? count - TARGET : TARGET - count;
  assign above       = (count > 14'd4095) ? 12'd4095 : count[11:0];
  assign sar_kept    = (count > TARGET) ? sar_code : (sar_code | sar_bit);
  assign good_next   = (deviation > LOCK_WINDOW) ? 2'd0 : (good == 2'd2) ? 2'd2 : good + 2'd1;
  assign scan_enable = state == LOCKED;

  // STATE CHANGES
  task automatic enter(input sequencer_state_t next);
    state    <= next;
    entry    <= 1'b1;
    timer    <= '0;
    need     <= 1'b0;
    pending  <= 1'b0;
    deciding <= 1'b0;
    cause    <= CAUSE_NONE;
  endtask

  task automatic fail_with(input logic [2:0] reason);
    enter(FAIL);
    cause <= reason;
  endtask

  // SEQUENCE
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state        <= IDLE;
      entry        <= 1'b0;
      timer        <= '0;
      need         <= 1'b0;
      pending      <= 1'b0;
      measure      <= 1'b0;
      cause        <= CAUSE_NONE;
      band         <= '0;
      cen          <= '0;
      band_found   <= '0;
      band_no_spare <= 1'b0;
      centre_found <= '0;
      probe        <= '0;
      low_range    <= 1'b0;
      below        <= '0;
      product      <= '0;
      deciding     <= 1'b0;
      sar_code     <= '0;
      sar_bit      <= '0;
      windows      <= '0;
      good         <= '0;
      bad          <= 1'b0;
      lock_lost    <= 1'b0;
      last_count   <= '0;
    end else begin
      measure   <= 1'b0;
      lock_lost <= 1'b0;
      entry     <= 1'b0;
      if (timer != '1) timer <= timer + 14'd1;

      if (need && meter_idle) begin
        measure <= 1'b1;
        need    <= 1'b0;
        pending <= 1'b1;
      end

      if (result) begin
        pending    <= 1'b0;
        last_count <= (count > 14'd2047) ? 11'd2047 : count[10:0];
      end

      if (soft_reset || (!start && state != IDLE)) begin
        enter(IDLE);
      end else if (no_reference && state != IDLE && state != FAIL) begin
        fail_with(CAUSE_NOREF);
      end else begin
        case (state)
          IDLE:
            if (start) enter(BAND);

          // BAND SEARCH
          // Bands rise in frequency, so the search stops at the first pair that brackets the target and keeps
          // the band nearer in ratio: the lower one when below * above >= TARGET^2. Normal band 0 has no band
          // under it, so when it runs above the target or would be kept the search starts again in the low
          // range, whose bands run slower. Low band 0 and normal band 15 are kept with band_no_spare set.
          BAND:
            if (entry) begin
              band_no_spare <= 1'b0;
              if (band_override_enable) begin
                band       <= band_override;
                band_found <= band_override;
                enter(CENTRE);
              end else begin
                band      <= 5'd0;
                probe     <= 4'd0;
                low_range <= 1'b0;
                cen       <= centre_override_enable ? centre_override : 5'd16;
                need      <= 1'b1;
              end
            end else if (timer == BAND_LIMIT) begin
              fail_with(CAUSE_BAND);
            end else if (deciding) begin
              deciding <= 1'b0;
              if (!low_range && probe == 4'd1 && product >= TARGET_SQUARED) begin
                low_range <= 1'b1;
                probe     <= 4'd0;
                band      <= 5'b10000;
                need      <= 1'b1;
              end else begin
                band          <= {low_range, (product >= TARGET_SQUARED) ? probe - 4'd1 : probe};
                band_found    <= {low_range, (product >= TARGET_SQUARED) ? probe - 4'd1 : probe};
                band_no_spare <= low_range ? (probe == 4'd1 && product >= TARGET_SQUARED)
                                           : (probe == 4'd15 && product < TARGET_SQUARED);
                enter(CENTRE);
              end
            end else if (result) begin
              if (count > TARGET) begin
                if (probe != 4'd0) begin
                  product  <= {12'd0, below} * {11'd0, above};
                  deciding <= 1'b1;
                end else if (!low_range) begin
                  low_range <= 1'b1;
                  band      <= 5'b10000;
                  need      <= 1'b1;
                end else begin
                  fail_with(CAUSE_NOBAND);
                end
              end else if (probe == 4'd15) begin
                fail_with(CAUSE_NOBAND);
              end else begin
                below <= count[10:0];
                probe <= probe + 4'd1;
                band  <= {low_range, probe + 4'd1};
                need  <= 1'b1;
              end
            end

          // CENTRING
          // Successive approximation from the MSB, a bit is kept when the count stays at or under target.
          CENTRE:
            if (entry) begin
              if (centre_override_enable) begin
                cen          <= centre_override;
                centre_found <= centre_override;
                enter(TRACK);
              end else begin
                sar_code <= 5'd0;
                sar_bit  <= 5'b10000;
                cen      <= 5'b10000;
                need     <= 1'b1;
              end
            end else if (timer == CENTRE_LIMIT) begin
              fail_with(CAUSE_CENTRE);
            end else if (result) begin
              if (sar_bit[0]) begin
                cen          <= sar_kept;
                centre_found <= sar_kept;
                enter(TRACK);
              end else begin
                sar_code <= sar_kept;
                sar_bit  <= sar_bit >> 1;
                cen      <= sar_kept | (sar_bit >> 1);
                need     <= 1'b1;
              end
            end

          // TRACKING
          TRACK:
            if (entry) begin
              windows <= '0;
              good    <= '0;
              need    <= 1'b1;
            end else if (result) begin
              good    <= good_next;
              windows <= windows + 5'd1;
              if (good_next == 2'd2 && pattern_clean) enter(LOCKED);
              else if (windows == TRACK_WINDOWS - 5'd1) fail_with(CAUSE_TRACK);
              else need <= 1'b1;
            end

          // LOCK
          // Only the frequency windows can end a lock, never checker errors, so payload data and a
          // margin scan that reaches the eye edge both keep it.
          LOCKED:
            if (entry) begin
              bad  <= 1'b0;
              need <= 1'b1;
            end else if (result) begin
              if (deviation > LOSS_WINDOW && bad) begin
                lock_lost <= 1'b1;
                enter(TRACK);
              end else begin
                bad  <= deviation > LOSS_WINDOW;
                need <= 1'b1;
              end
            end

          FAIL: ;

          default: enter(IDLE);
        endcase
      end
    end

  // OUTPUTS
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state_code <= 3'd0;
      hold       <= 1'b1;
      fd_en      <= 1'b0;
      dac_s      <= 1'b0;
      dac        <= '0;
      locked     <= 1'b0;
      fail       <= 1'b0;
      fail_cause <= CAUSE_NONE;
    end else begin
      state_code <= state;
      hold       <= !(state == TRACK || state == LOCKED);
      fd_en      <= state == TRACK || (state == LOCKED && fd_keep);
      locked     <= state == LOCKED;
      fail       <= state == FAIL;
      fail_cause <= (state == FAIL) ? cause : CAUSE_NONE;
      if (state != LOCKED) begin
        dac_s <= 1'b0;
        dac   <= '0;
      end else if (scan_active) begin
        dac_s <= scan_dac_sign;
        dac   <= scan_dac_magnitude;
      end else begin
        dac_s <= dac_sign_register;
        dac   <= dac_magnitude_register;
      end
    end

endmodule
