// Margin scan: steps the offset DAC over a code range and keeps the error count at each code.
module margin_scan (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,          // sequencer in LOCKED, a drop aborts the scan
  input  logic        start,           // one cycle
  input  logic [5:0]  first_code,      // two's complement
  input  logic [5:0]  last_code,
  input  logic [3:0]  step,            // 0 read as 1
  input  logic [11:0] dwell,

  output logic        dwell_request,   // toggle to scan_dwell
  output logic [11:0] dwell_words,
  input  logic        dwell_done,      // scan_dwell toggle, word_clk
  input  logic [15:0] dwell_errors,

  output logic        active,          // the scan drives the DAC
  output logic        dac_sign,
  output logic [4:0]  dac_magnitude,
  output logic        busy,
  output logic        done,
  output logic        aborted,
  output logic [5:0]  left_code,
  output logic        left_reached,
  output logic        left_ran_out,    // no errors out to the first code
  output logic [5:0]  right_code,
  output logic        right_reached,
  output logic        right_ran_out,   // no errors out to the last code

  input  logic [4:0]  read_index,
  output logic [15:0] read_count
);

  localparam int SETTLE_CYCLES = 256;  // DAC step to counting, about 256 words at lock

  typedef enum logic [2:0] {
    IDLE,
    SETTLE,
    START_DWELL,
    COUNT,
    ADVANCE,
    LEFT,
    RIGHT
  } scan_state_t;

  scan_state_t        state;
  logic [7:0]         timer;
  logic signed [6:0]  last;
  logic [3:0]         stride;
  logic signed [6:0]  code;
  logic signed [6:0]  next_code;
  logic signed [6:0]  stride_signed;
  logic [6:0]         code_size;
  logic [4:0]         index;
  logic [4:0]         final_index;
  logic [6:0]         centre_size;
  logic [4:0]         centre_index;
  logic signed [6:0]  centre_code;
  logic [4:0]         walk_index;
  logic signed [6:0]  walk_code;
  logic [31:0]        erred;
  logic               covered;         // the last code was scanned, not cut off by the table's size
  logic [15:0]        counts [32];
  logic               done_seen;

  sync_bit done_sync (
    .clk (clk),
    .rst_n (rst_n),
    .d (dwell_done),
    .q (done_seen)
  );

  assign stride_signed = {3'b000, stride};
  assign next_code     = code + stride_signed;
  assign code_size     = code[6] ? 7'(-code) : 7'(code);
  assign read_count    = counts[read_index];

  // CODE TO SIGN AND MAGNITUDE
  // -32 has no 5-bit magnitude and is clipped to 31.
  assign dac_sign      = !code[6] && code != 7'sd0;
  assign dac_magnitude = (code_size > 7'd31) ? 5'd31 : code_size[4:0];

  // SCAN SEQUENCE
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state         <= IDLE;
      timer         <= '0;
      last          <= '0;
      stride        <= 4'd1;
      code          <= '0;
      index         <= '0;
      final_index   <= '0;
      centre_size   <= '1;
      centre_index  <= '0;
      centre_code   <= '0;
      walk_index    <= '0;
      walk_code     <= '0;
      erred         <= '0;
      covered       <= 1'b0;
      dwell_request <= 1'b0;
      dwell_words   <= 12'd1;
      active        <= 1'b0;
      busy          <= 1'b0;
      done          <= 1'b0;
      aborted       <= 1'b0;
      left_code     <= '0;
      left_reached  <= 1'b0;
      left_ran_out  <= 1'b0;
      right_code    <= '0;
      right_reached <= 1'b0;
      right_ran_out <= 1'b0;
      for (int n = 0; n < 32; n++) counts[n] <= '0;
    end else if (state != IDLE && !enable) begin
      state   <= IDLE;
      active  <= 1'b0;
      busy    <= 1'b0;
      aborted <= 1'b1;
    end else begin
      timer <= timer + 8'd1;

      case (state)
        IDLE:
          if (start && enable) begin
            code          <= 7'(signed'(first_code));
            last          <= 7'(signed'(last_code));
            stride        <= (step == 4'd0) ? 4'd1 : step;
            dwell_words   <= (dwell == 12'd0) ? 12'd1 : dwell;
            index         <= '0;
            centre_size   <= '1;
            erred         <= '0;
            timer         <= '0;
            active        <= 1'b1;
            busy          <= 1'b1;
            done          <= 1'b0;
            aborted       <= 1'b0;
            left_code     <= '0;
            left_reached  <= 1'b0;
            left_ran_out  <= 1'b0;
            right_code    <= '0;
            right_reached <= 1'b0;
            right_ran_out <= 1'b0;
            for (int n = 0; n < 32; n++) counts[n] <= '0;
            state         <= SETTLE;
          end

        SETTLE: begin
          // Ties go to the earlier, more negative code.
          if (timer == 8'd0 && code_size < centre_size) begin
            centre_size  <= code_size;
            centre_index <= index;
            centre_code  <= code;
          end
          if (timer == 8'(SETTLE_CYCLES - 1)) state <= START_DWELL;
        end

        // A dwell left running by an aborted scan must finish before the next one starts.
        START_DWELL:
          if (done_seen == dwell_request) begin
            dwell_request <= ~dwell_request;
            state         <= COUNT;
          end

        COUNT:
          if (done_seen == dwell_request) begin
            counts[index] <= dwell_errors;
            erred[index]  <= dwell_errors != 16'd0;
            state         <= ADVANCE;
          end

        ADVANCE:
          if (index == 5'd31 || next_code > last) begin
            final_index <= index;
            covered     <= next_code > last;
            walk_index  <= centre_index;
            walk_code   <= centre_code;
            active      <= 1'b0;
            state       <= LEFT;
          end else begin
            code  <= next_code;
            index <= index + 5'd1;
            timer <= '0;
            state <= SETTLE;
          end

        // EDGE SEARCH
        LEFT:
          if (erred[walk_index] || walk_index == 5'd0) begin
            left_code    <= walk_code[5:0];
            left_reached <= erred[walk_index];
            left_ran_out <= !erred[walk_index];
            walk_index   <= centre_index;
            walk_code    <= centre_code;
            state        <= RIGHT;
          end else begin
            walk_index <= walk_index - 5'd1;
            walk_code  <= walk_code - stride_signed;
          end

        RIGHT:
          if (erred[walk_index] || walk_index == final_index) begin
            right_code    <= walk_code[5:0];
            right_reached <= erred[walk_index];
            right_ran_out <= !erred[walk_index] && covered;
            busy          <= 1'b0;
            done          <= 1'b1;
            state         <= IDLE;
          end else begin
            walk_index <= walk_index + 5'd1;
            walk_code  <= walk_code + stride_signed;
          end

        default: state <= IDLE;
      endcase
    end

endmodule
