// 1:4 deserialiser: even and odd decisions into nibbles, clk2g from c0 divided by two.
`timescale 1ps/1fs

module deser_model (
  output logic       clk2g,
  output logic [3:0] dout                  // dout[0] earliest bit
);
  localparam real CLOCK_TO_OUTPUT_S = 20e-12;

  bit       stuck = 0;                     // bench fault: every output bit low
  bit [4:0] recent = '0;                   // recent[0] newest decision
  bit       divider = 0;

  initial begin
    clk2g = 1'b0;
    dout = 4'b0000;
  end

  // The decision taken on this same c0 rise goes into the next nibble.
  task automatic c0_rise(input real delay_s);
    logic [3:0] nibble;
    divider = !divider;
    clk2g <= #(delay_s * 1.0e12) divider;
    if (divider) begin
      nibble = stuck ? 4'b0000 : {recent[1], recent[2], recent[3], recent[4]};
      dout <= #((delay_s + CLOCK_TO_OUTPUT_S) * 1.0e12) nibble;
    end
  endtask
endmodule
