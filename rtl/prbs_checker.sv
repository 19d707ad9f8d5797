// Self-synchronising PRBS7/PRBS31 checker, 16 bits a word.
module prbs_checker (
  input  logic        word_clk,
  input  logic        rst_n,
  input  logic [15:0] word,         // bit 0 earliest
  input  logic        prbs31,       // 0: x^7 + x^6 + 1, 1: x^31 + x^28 + 1
  output logic [4:0]  errors,       // 16 for a word out of sync
  output logic        clean         // in sync and error-free
);

  logic [30:0] history;             // bit 30 latest
  logic [46:0] stream;
  logic [15:0] predicted;
  logic        register_before;
  logic        register_after;
  logic [15:0] mismatch;
  logic        in_sync;
  logic [4:0]  mismatch_count;

  // PREDICTION
  // Bit j of the word sits at stream[31 + j], so bit n - k is stream[31 + j - k].
  assign stream = {word, history};

  always_comb
    for (int j = 0; j < 16; j++)
      predicted[j] = prbs31 ? stream[j] ^ stream[j + 3] : stream[j + 24] ^ stream[j + 25];

  // An all-zero register predicts zeros and matches a deserialiser stuck at zero, so it is loss of sync.
  assign register_before = prbs31 ? |history         : |history[30:24];
  assign register_after  = prbs31 ? |stream[46:16]   : |stream[46:40];

  always_ff @(posedge word_clk or negedge rst_n)
    if (!rst_n) begin
      history  <= '0;
      mismatch <= '0;
      in_sync  <= 1'b0;
    end else begin
      history  <= stream[46:16];
      mismatch <= word ^ predicted;
      in_sync  <= register_before && register_after;
    end

  // ERROR COUNT
  always_comb begin
    mismatch_count = '0;
    for (int j = 0; j < 16; j++)
      mismatch_count = mismatch_count + {4'd0, mismatch[j]};
  end

  always_ff @(posedge word_clk or negedge rst_n)
    if (!rst_n) begin
      errors <= '0;
      clean  <= 1'b0;
    end else begin
      errors <= in_sync ? mismatch_count : 5'd16;
      clean  <= in_sync && mismatch == '0;
    end

endmodule
