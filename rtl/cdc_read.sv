// Toggle handshake that hands a coherent copy of a source-domain bus to the destination domain.
module cdc_read #(
  parameter int WIDTH = 8
) (
  input  logic             src_clk,
  input  logic             src_rst_n,
  input  logic [WIDTH-1:0] src_data,

  input  logic             dst_clk,
  input  logic             dst_rst_n,
  input  logic             dst_request,   // taken only while not busy
  output logic             dst_busy,
  output logic             dst_valid,     // one cycle, dst_data just updated
  output logic [WIDTH-1:0] dst_data
);

  logic             request_toggle;
  logic             request_seen;
  logic             ack_toggle;
  logic             ack_seen;
  logic [WIDTH-1:0] held;

  // SOURCE SIDE
  sync_bit request_sync (
    .clk (src_clk),
    .rst_n (src_rst_n),
    .d (request_toggle),
    .q (request_seen)
  );

  always_ff @(posedge src_clk or negedge src_rst_n)
    if (!src_rst_n) begin
      held       <= '0;
      ack_toggle <= 1'b0;
    end else if (request_seen != ack_toggle) begin
      held       <= src_data;
      ack_toggle <= request_seen;
    end

  // DESTINATION SIDE
  // held is read only after the acknowledge has crossed, so it has been static for two or more destination edges.
  sync_bit ack_sync (
    .clk (dst_clk),
    .rst_n (dst_rst_n),
    .d (ack_toggle),
    .q (ack_seen)
  );

  always_ff @(posedge dst_clk or negedge dst_rst_n)
    if (!dst_rst_n) begin
      request_toggle <= 1'b0;
      dst_busy       <= 1'b0;
      dst_valid      <= 1'b0;
      dst_data       <= '0;
    end else begin
      dst_valid <= 1'b0;
      if (dst_busy) begin
        if (ack_seen == request_toggle) begin
          dst_data  <= held;
          dst_valid <= 1'b1;
          dst_busy  <= 1'b0;
        end
      end else if (dst_request) begin
        request_toggle <= ~request_toggle;
        dst_busy       <= 1'b1;
      end
    end

endmodule
