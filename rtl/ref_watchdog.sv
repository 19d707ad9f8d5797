// Reference watchdog on the word clock, flagging NO_REF when the reference heartbeat stops.
module ref_watchdog (
  input  logic word_clk,
  input  logic rst_n,
  input  logic heartbeat,       // ref_clk level, changes every eight reference cycles
  input  logic acknowledge,     // ref_clk level, the flag has reached the sequencer
  output logic no_reference
);

  localparam int LIMIT = 64;    // word clocks without a heartbeat change

  logic       beat;
  logic       beat_last;
  logic       seen;
  logic [6:0] quiet;

  sync_bit beat_sync (
    .clk (word_clk),
    .rst_n (rst_n),
    .d (heartbeat),
    .q (beat)
  );

  sync_bit acknowledge_sync (
    .clk (word_clk),
    .rst_n (rst_n),
    .d (acknowledge),
    .q (seen)
  );

  always_ff @(posedge word_clk or negedge rst_n)
    if (!rst_n) begin
      beat_last    <= 1'b0;
      quiet        <= '0;
      no_reference <= 1'b0;
    end else begin
      beat_last <= beat;
      if (beat != beat_last)         quiet <= '0;
      else if (quiet < 7'(LIMIT))    quiet <= quiet + 7'd1;

      if (quiet >= 7'(LIMIT))        no_reference <= 1'b1;
      else if (seen)                 no_reference <= 1'b0;
    end

endmodule
