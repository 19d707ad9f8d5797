// Frequency window: clk2g edges counted over 256 reference cycles, read back by handshake.
module freq_meter (
  input  logic        ref_clk,
  input  logic        ref_rst_n,
  input  logic        word_clk,
  input  logic        word_rst_n,
  input  logic [2:0]  increment,    // fast_stage output
  input  logic        measure,      // taken only while idle
  output logic        idle,
  output logic        window,       // to fast_stage
  output logic        done,         // one cycle, count valid
  output logic [13:0] count         // 1024 on target, 0 when a read-back timed out
);

  localparam int WINDOW_CYCLES = 256;
  localparam int SETTLE_CYCLES = 16;   // band or code change to window open
  localparam int FLUSH_CYCLES  = 8;    // window close to read-back
  localparam int READ_LIMIT    = 64;   // read-back time-out, a stopped ring reads as zero

  typedef enum logic [2:0] {
    IDLE,
    OPEN_REQUEST,
    OPEN_WAIT,
    SETTLE,
    COUNT,
    FLUSH,
    CLOSE_REQUEST,
    CLOSE_WAIT
  } meter_state_t;

  meter_state_t state;
  logic [8:0]   timer;
  logic [13:0]  opening;
  logic         timed_out;
  logic [13:0]  total;
  logic         read_request;
  logic         read_busy;
  logic         read_valid;
  logic [13:0]  read_total;

  // WORD CLOCK TOTAL
  // Free-running, so no clear has to cross. The count is the difference of two reads.
  always_ff @(posedge word_clk or negedge word_rst_n)
    if (!word_rst_n) total <= '0;
    else             total <= total + {11'd0, increment};

  cdc_read #(.WIDTH(14)) total_read (
    .src_clk (word_clk),
    .src_rst_n (word_rst_n),
    .src_data (total),
    .dst_clk (ref_clk),
    .dst_rst_n (ref_rst_n),
    .dst_request (read_request),
    .dst_busy (read_busy),
    .dst_valid (read_valid),
    .dst_data (read_total)
  );

  assign idle         = state == IDLE;
  assign read_request = (state == OPEN_REQUEST || state == CLOSE_REQUEST) && !read_busy;

  // WINDOW SEQUENCE
  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      state     <= IDLE;
      timer     <= '0;
      opening   <= '0;
      timed_out <= 1'b0;
      window    <= 1'b0;
      done      <= 1'b0;
      count     <= '0;
    end else begin
      done  <= 1'b0;
      timer <= timer + 9'd1;

      case (state)
        IDLE:
          if (measure) begin
            state     <= OPEN_REQUEST;
            timer     <= '0;
            timed_out <= 1'b0;
          end

        OPEN_REQUEST:
          if (!read_busy) begin
            state <= OPEN_WAIT;
          end else if (timer == 9'(READ_LIMIT)) begin
            timed_out <= 1'b1;
            state     <= SETTLE;
          end

        OPEN_WAIT:
          if (read_valid) begin
            opening <= read_total;
            state   <= SETTLE;
          end else if (timer == 9'(READ_LIMIT)) begin
            timed_out <= 1'b1;
            state     <= SETTLE;
          end

        SETTLE:
          if (timer >= 9'(SETTLE_CYCLES)) begin
            window <= 1'b1;
            timer  <= '0;
            state  <= COUNT;
          end

        COUNT:
          if (timer == 9'(WINDOW_CYCLES - 1)) begin
            window <= 1'b0;
            timer  <= '0;
            state  <= FLUSH;
          end

        FLUSH:
          if (timer == 9'(FLUSH_CYCLES - 1)) begin
            timer <= '0;
            state <= CLOSE_REQUEST;
          end

        CLOSE_REQUEST:
          if (!read_busy) begin
            state <= CLOSE_WAIT;
          end else if (timer == 9'(READ_LIMIT)) begin
            count <= '0;
            done  <= 1'b1;
            state <= IDLE;
          end

        CLOSE_WAIT:
          if (read_valid) begin
            count <= timed_out ? 14'd0 : read_total - opening;
            done  <= 1'b1;
            state <= IDLE;
          end else if (timer == 9'(READ_LIMIT)) begin
            count <= '0;
            done  <= 1'b1;
            state <= IDLE;
          end

        default: state <= IDLE;
      endcase
    end

endmodule
