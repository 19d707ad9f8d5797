// Deserialiser-clock stage: word clock divider, first 4:16 step and frequency prescaler.
module fast_stage (
  input  logic        clk2g,
  input  logic        rst_n,        // released on clk2g
  input  logic [3:0]  dout,
  input  logic        window,       // ref_clk level
  output logic        word_clk,
  output logic [15:0] nibbles,      // bit 0 earliest
  output logic [2:0]  increment     // windowed clk2g edges of the last four
);

  logic [1:0]  phase;
  logic [11:0] gather;
  logic [1:0]  prescaler;
  logic        window_fast;

  sync_bit window_sync (
    .clk (clk2g),
    .rst_n (rst_n),
    .d (window),
    .q (window_fast)
  );

  // WORD CLOCK
  // word_clk rises two clk2g edges after nibbles and increment change and two before they change again,
  // so the word_clk flops that read them see a value held for a whole clk2g period either side.
  always_ff @(posedge clk2g or negedge rst_n)
    if (!rst_n) phase <= 2'd0;
    else        phase <= phase + 2'd1;

  assign word_clk = phase[1];

  // NIBBLE GATHER
  always_ff @(posedge clk2g or negedge rst_n)
    if (!rst_n) begin
      gather  <= '0;
      nibbles <= '0;
    end else begin
      gather <= {dout, gather[11:4]};
      if (phase == 2'd3) nibbles <= {dout, gather};
    end

  // PRESCALER
  // The prescaler counts the first three edges of a group and the fourth goes straight into the increment,
  // so the word_clk counter sees every windowed edge exactly once.
  always_ff @(posedge clk2g or negedge rst_n)
    if (!rst_n) begin
      prescaler <= 2'd0;
      increment <= 3'd0;
    end else if (phase == 2'd3) begin
      increment <= {1'b0, prescaler} + {2'b00, window_fast};
      prescaler <= 2'd0;
    end else if (window_fast) begin
      prescaler <= prescaler + 2'd1;
    end

endmodule
