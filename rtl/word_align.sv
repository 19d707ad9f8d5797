// Bit slip of the 16-bit stream onto the word boundary.
module word_align (
  input  logic        word_clk,
  input  logic        rst_n,
  input  logic [15:0] nibbles,      // fast_stage output, held around the word_clk edge
  input  logic        enable,
  input  logic [3:0]  slip,
  output logic [15:0] word          // bit 0 earliest
);

  logic [15:0] current;
  logic [15:0] previous;
  logic [31:0] stream;

  always_ff @(posedge word_clk or negedge rst_n)
    if (!rst_n) begin
      current  <= '0;
      previous <= '0;
    end else begin
      current  <= nibbles;
      previous <= current;
    end

  assign stream = {current, previous};

  // Held at zero until start, because the deserialiser output is unknown before the ring runs.
  always_ff @(posedge word_clk or negedge rst_n)
    if (!rst_n)      word <= '0;
    else if (enable) word <= stream[{1'b0, slip} +: 16];
    else             word <= '0;

endmodule
