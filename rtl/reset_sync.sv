// Reset that asserts at once and releases on the second edge of the local clock.
module reset_sync (
  input  logic clk,
  input  logic rst_n,
  output logic sync_rst_n
);

  logic [1:0] stages;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) stages <= 2'b00;
    else        stages <= {stages[0], 1'b1};

  assign sync_rst_n = stages[1];

endmodule
