// Error count over one margin-scan dwell, started and returned by toggle handshake.
module scan_dwell (
  input  logic        word_clk,
  input  logic        rst_n,
  input  logic        request,      // ref_clk toggle
  input  logic [11:0] dwell,        // ref_clk, held while a request is open, 0 read as 1
  input  logic [4:0]  errors,
  output logic        done,         // toggle, equal to request when the count is ready
  output logic [15:0] result        // saturating, held until the next request
);

  logic        request_seen;
  logic        busy;
  logic [11:0] remaining;
  logic [15:0] total;
  logic [16:0] sum;

  sync_bit request_sync (
    .clk (word_clk),
    .rst_n (rst_n),
    .d (request),
    .q (request_seen)
  );

  assign sum = {1'b0, total} + {12'd0, errors};

  always_ff @(posedge word_clk or negedge rst_n)
    if (!rst_n) begin
      busy      <= 1'b0;
      remaining <= '0;
      total     <= '0;
      done      <= 1'b0;
      result    <= '0;
    end else if (!busy) begin
      if (request_seen != done) begin
        busy      <= 1'b1;
        remaining <= (dwell == 12'd0) ? 12'd1 : dwell;
        total     <= '0;
      end
    end else begin
      total     <= sum[16] ? '1 : sum[15:0];
      remaining <= remaining - 12'd1;
      if (remaining == 12'd1) begin
        result <= sum[16] ? '1 : sum[15:0];
        done   <= request_seen;
        busy   <= 1'b0;
      end
    end

endmodule
