`timescale 1ps/1fs

module reset_test;

  localparam int REF_HALF  = 1000;     // 500 MHz
  localparam int FAST_HALF = 250;      // 2 GHz
  localparam int RESET_CYCLES = 20;
  localparam int SAMPLES = 9;

  logic        ref_clk = 1'b0;
  logic        clk2g = 1'b0;
  logic        rst_n = 1'b0;
  logic [3:0]  dout = 'x;
  logic        reg_wr = 1'bx;
  logic        reg_rd = 1'bx;
  logic [7:0]  reg_addr = 'x;
  logic [31:0] reg_wdata = 'x;

  logic [31:0] reg_rdata;
  logic [4:0]  band;
  logic [4:0]  cen;
  logic        dac_s;
  logic [4:0]  dac;
  logic        hold;
  logic        fd_en;
  logic        word_clk;
  logic [15:0] word;
  logic        locked;
  logic        fail;
  logic [2:0]  fail_cause;

  logic [71:0] outputs;
  int          unknown;
  int          worst;
  int          cycle;
  int          sample_cycle [SAMPLES];

  always #(REF_HALF)  ref_clk = ~ref_clk;
  // clk2g starts 100 ps late so that no edge of the two clocks coincides
  initial begin
    #100;
    forever #(FAST_HALF) clk2g = ~clk2g;
  end

  rx_logic dut (.*);

  assign outputs = {reg_rdata, band, cen, dac_s, dac, hold, fd_en, word_clk, word, locked, fail, fail_cause};

  initial begin
    sample_cycle = '{1, 2, 5, 10, 20, 50, 100, 150, 200};
    worst = 0;
    repeat (RESET_CYCLES) @(posedge ref_clk);
    @(negedge ref_clk);
    rst_n = 1'b1;

    cycle = 0;
    for (int sample = 0; sample < SAMPLES; sample++) begin
      while (cycle < sample_cycle[sample]) begin
        @(negedge ref_clk);
        cycle++;
      end
      unknown = 0;
      for (int bit_index = 0; bit_index < $bits(outputs); bit_index++)
        if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz) unknown++;
      if (unknown > worst) worst = unknown;
    end

    $display("reset_unknown_outputs = %0d", worst);
    $finish(0);
  end

endmodule
