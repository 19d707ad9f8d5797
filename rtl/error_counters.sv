// Saturating error and bit counts and the error-free run used for lock.
module error_counters (
  input  logic        word_clk,
  input  logic        rst_n,
  input  logic [4:0]  errors,
  input  logic        clean,
  input  logic        count_enable,
  input  logic        clear_toggle,   // each change clears both counts
  output logic        clear_seen,     // travels with the counts, so a stale pair can be told apart
  output logic [31:0] error_count,
  output logic [31:0] bit_count,
  output logic        pattern_clean   // 1024 or more error-free bits in sync
);

  localparam int CLEAN_BITS = 1024;

  logic [10:0] run;
  logic [32:0] error_sum;
  logic [32:0] bit_sum;

  // ERROR-FREE RUN
  always_ff @(posedge word_clk or negedge rst_n)
    if (!rst_n)                    run <= '0;
    else if (!clean)               run <= '0;
    else if (run < 11'(CLEAN_BITS)) run <= run + 11'd16;

  assign pattern_clean = run >= 11'(CLEAN_BITS);

  // COUNTS
  assign error_sum = {1'b0, error_count} + {28'd0, errors};
  assign bit_sum   = {1'b0, bit_count} + 33'd16;

  always_ff @(posedge word_clk or negedge rst_n)
    if (!rst_n) begin
      clear_seen  <= 1'b0;
      error_count <= '0;
      bit_count   <= '0;
    end else if (clear_toggle != clear_seen) begin
      clear_seen  <= clear_toggle;
      error_count <= '0;
      bit_count   <= '0;
    end else if (count_enable) begin
      error_count <= error_sum[32] ? '1 : error_sum[31:0];
      bit_count   <= bit_sum[32]   ? '1 : bit_sum[31:0];
    end

endmodule
